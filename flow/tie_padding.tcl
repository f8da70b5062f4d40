# Tie cell padding before legalisation

# conb_1 next to some cells breaks npc.2, so it keeps one site free on either
# side. The padding lives in the session only, so every step that legalises
# sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
