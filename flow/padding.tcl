# ----------------------------------------------------------------------
# padding.tcl   ORFS PRE_DETAIL_PLACE, PRE_CTS and PRE_GLOBAL_ROUTE hook
# ----------------------------------------------------------------------
# A tie cell (conb_1) beside some cells breaks the kit's npc.2 rule: keep a
# site free on either side of it at every legalisation that follows.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
