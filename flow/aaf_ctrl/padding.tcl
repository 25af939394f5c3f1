# ----------------------------------------------------------------------------
# padding.tcl          Placement padding of the tie cell
# ----------------------------------------------------------------------------

# conb_1 breaks npc.2 beside some cells, so it is kept a site apart before
# every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
