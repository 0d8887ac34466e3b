# Dout latch: systematic sense offset from the latch's load

To take the capture strobe out of the read path, the dout latch became a NAND SR latch driven
straight from the sense amplifier's q and qb. In the first version q and qb drove the nfet next
to each NAND's output. The offset bench then gave a mean offset of about 25 mV at tt
(13.5 to 37.5 mV over 30 samples, sigma 6.5 mV), against 0.45 mV before.

## Cause

The nfet next to the output has a source node that sits at 0 V in one latch state and floats up
near vdd less a threshold in the other. Its gate capacitance, and so the load on qb or q, then
depended on the last value read. The staircase in the offset bench moves one step a read, so
the amplifier saw a load that favoured the last decision, which reads as a shifted offset and
would in the macro read as a pull toward the previous word.

## Fix

q and qb now drive the bottom nfet of each NAND. Its channel sits at 0 V in both latch states,
so the load no longer depends on the data. The mean offset at tt came back to 1.7 mV, with a
sigma of 6.8 mV (the tail grew from 1 to 2 um in the same change).

The runs were `signoff sim signoff/arntrack.toml offset --corner tt` on 2026-12-24, before and
after the change, on scratch copies of the tree.
