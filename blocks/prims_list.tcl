# ------------------------------------------------------------------------
# blocks/prims_list.tcl
# Primitive instances: cell, primitive, parameters in um
# ------------------------------------------------------------------------

# Read by blocks/layout.tcl in Magic and by lib/netlist.tcl in tclsh, so a
# cell's layout and its LVS netlist come from the same line. signoff's lvs
# refuses ring_12x6, whose netlist holds no device, so that item is pending
# and tests/layout_ring.test checks the ring's extraction instead.
set ::sautune_cells {
    ring_12x6       guard_ring             {12 6 0.5 VSS}

    idm_2x045       interdigitated_mirror  {2 0.45 DAABBBBAAD}
    idm_5x1_ring    interdigitated_mirror  {5 1 DABBAD/DBAABD -ring 0.5}
    idm_3x2_ring    interdigitated_mirror  {3 2 DABCBAD/DCBABCD -ring 0.8}
    idm_p2x1_nring  interdigitated_mirror  {2 1 DAABAAD -mos p -vss VDD -ring 0.5}

    ccp_n100_ring   common_centroid_pair   {n 5 5 4 2 -ring 0.5}
    ccp_p100_nring  common_centroid_pair   {p 5 5 4 2 -ring 0.5}
    ccp_n4          common_centroid_pair   {n 1 1 4 1}
    ccp_p4          common_centroid_pair   {p 1 1 4 1}

    cmim_10p        cmim_array             {10 10 8 8 ABABABAB/BABABABA/ABABABAB/BABABABA/ABABABAB/BABABABA/ABABABAB/BABABABA -caps {A B}}
    cmim_1to3       cmim_array             {4 4 2 2 AB/BB}

    rpl_64_1x1285   rppd_ladder            {64 1.0 1.285}
    rpl_8_05x1      rppd_ladder            {8 0.5 1.0}
}
