# ------------------------------------------------------------------------
# blocks/mirror_list.tcl
# Block instances: cell, generator, parameters
# ------------------------------------------------------------------------

# the blocks of signoff/mirror.toml, drawn by blocks/layout.tcl
set ::sautune_cells {
    mirror_core     mirror_core            {}
    mirror_ota      mirror_ota             {}
    trim_dac        trim_dac               {}
}
