# Replica column: a subcircuit written twice in every run

Every whole-macro run log warned that subcircuit wordline_driver was defined twice and the second copy ignored. The replica column instantiated wordline_driver (and, in this version, column_select), and the row decoder instantiates the same cells. signoff writes the cells that a run uses into its cells.spice, and it wrote wordline_driver once as a subcell of replica_column and once more as a cell that the row decoder uses. Both copies were the same, so no result changed, but a run log should be clean.

## Fix

The replica column now carries its column select and local wordline driver as typed-in devices (XCSN1 to XCSOP and XWDN1 to XWDCL), copied device for device from cells/column_select.spice and cells/wordline_driver.spice, so no listed cell instantiates another. `tests/test_replica_copies.py` compares the copies with the two cells, net for net and size for size, so the replica cannot drift from the data path. The run logs of the fresh-clone CI run of 2026-12-24 have no redefinition warning. The behaviour of signoff is listed in `signoff/pending` as a tool row.
