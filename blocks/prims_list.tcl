# The primitive instances signed off by signoff/prims.toml: cell name, the
# primitive, its parameters (um). Read by blocks/layout.tcl (Magic) and by
# lib/netlist.tcl (tclsh), so the layout and its netlist come from the
# same line.
set ::sautune_cells {
    ring_12x6       guard_ring             {12 6 0.5 VSS}
    idm_2x045       interdigitated_mirror  {2 0.45 DAABBBBAAD}
    idm_5x1_ring    interdigitated_mirror  {5 1 DABBAD/DBAABD -ring 0.5}
}
