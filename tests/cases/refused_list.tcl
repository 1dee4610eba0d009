# A cell list for blocks/layout.tcl with one refused cell (no right dummy
# unit): tests/layout.test build-1 expects Magic to exit non-zero on it.
set ::sautune_cells {
    idm_bad     interdigitated_mirror  {2 1 DAABBA}
}
