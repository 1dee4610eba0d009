# The blocks signed off by signoff/mirror.toml: cell name, generator, its
# parameters. Read by blocks/layout.tcl (Magic).
set ::sautune_cells {
    mirror_core     mirror_core            {}
}
