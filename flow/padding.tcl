# ==============================================================================
# padding.tcl    Tie cell padding before each legalisation
# ==============================================================================

# A conb_1 that abuts some cells breaks npc.2, so it keeps one site free on
# either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
