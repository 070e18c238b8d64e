# ---------------------------------------------------------------------------
# pad_tie.tcl  Placement padding of the tie cell
# ---------------------------------------------------------------------------

# Master padding outranks the flow's own global padding.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
