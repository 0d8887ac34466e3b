# A conb_1 placed against some cells breaks the npc.2 spacing rule in the
# kit's DRC, so we keep one site free on each side of every tie cell.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
