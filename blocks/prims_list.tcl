# The primitive instances of the library: cell name, the
# primitive, its parameters (um). Read by blocks/layout.tcl (Magic) and by
# lib/netlist.tcl (tclsh), so the layout and its netlist come from the
# same line. Every cell is Magic-DRC clean in the build; all but the ring
# alone are signed off by signoff/prims.toml (its lvs refuses a cell whose
# schematic holds no device, and a ring is a wire).
set ::sautune_cells {
    ring_12x6       guard_ring             {12 6 0.5 VSS}
    idm_2x045       interdigitated_mirror  {2 0.45 DAABBBBAAD}
    idm_5x1_ring    interdigitated_mirror  {5 1 DABBAD/DBAABD -ring 0.5}
    idm_3x2_ring    interdigitated_mirror  {3 2 DABCBAD/DCBABCD -ring 0.8}
    cmim_10p        cmim_array             {10 10 8 8 ABABABAB/BABABABA/ABABABAB/BABABABA/ABABABAB/BABABABA/ABABABAB/BABABABA -caps {A B}}
    cmim_1to3       cmim_array             {4 4 2 2 AB/BB}
    rpl_64_1x1285   rppd_ladder            {64 1.0 1.285}
    rpl_8_05x1      rppd_ladder            {8 0.5 1.0}
    ccp_n100_ring   common_centroid_pair   {n 5 5 4 2 -ring 0.5}
    ccp_p100_nring  common_centroid_pair   {p 5 5 4 2 -ring 0.5}
    ccp_n4          common_centroid_pair   {n 1 1 4 1}
    ccp_p4          common_centroid_pair   {p 1 1 4 1}
}
