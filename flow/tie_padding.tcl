# Tie cell spacing
# A conb_1 right beside some kit cells breaks npc.2, which the stock DRC deck checks only with its FEOL
# rules on. Every legalisation keeps one free site on either side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
