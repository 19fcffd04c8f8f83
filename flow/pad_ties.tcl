# Tie cell padding

# Keep a site free on both sides of conb_1, whose neighbours can break npc.2 in the kit's DRC
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
