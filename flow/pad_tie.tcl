# Tie cell padding
# One site each side of conb_1 before a legalisation (the kit's npc.2 beside some cells).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
