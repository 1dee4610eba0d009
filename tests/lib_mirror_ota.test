# ------------------------------------------------------------------------
# tests/lib_mirror_ota.test
# mirror_ota's placement arithmetic and parts against its schematic
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root blocks mirror_ota.tcl]

# ---- orientations -----------------------------------------------------------

# A label centred on (39.8, 14.86) in a cell of bounding box
# (-1, -1, 43, 15.26), placed with its box's corner at (10, 20). KLayout
# read the same points back from Magic's GDS of the upside-down and the
# turned placement.
set bbox {-1 -1 43 15.26}

test ota-orient-1 {as drawn, upside down and a quarter turn clockwise} -body {
    set out {}
    foreach o {{} v 90} {
        lassign [::sautune::ota::to_top $bbox 10 20 $o 39.8 14.86] x y
        lappend out [format %.2f,%.2f $x $y]
    }
    set out
} -result {50.80,35.86 50.80,20.40 25.86,23.20}

test ota-orient-2 {the box's corners stay inside the placed box in every orientation} -body {
    set bad {}
    foreach o {{} v 90} {
        foreach {px py} {-1 -1 43 15.26 -1 15.26 43 -1} {
            lassign [::sautune::ota::to_top $bbox 10 20 $o $px $py] x y
            if {$x < 10 - 1e-9 || $y < 20 - 1e-9 || $x > 10 + 44 + 1e-9 || $y > 20 + 44 + 1e-9} {
                lappend bad "$o ($px,$py) -> ($x,$y)"
            }
        }
    }
    set bad
} -result {}

test ota-orient-3 {an unknown place is refused} -body {
    ::sautune::ota::orient middle
} -returnCodes error -match glob -result *middle*

# ---- arguments --------------------------------------------------------------

test ota-args-1 {mirror_ota takes no parameters} -body {
    ::sautune::mirror_ota x 1
} -returnCodes error -result {mirror_ota: takes no parameters, got '1'}

# ---- parts against the schematic --------------------------------------------

# schematic device, its part and the part's device line
set owner {
    MB0 nb XMA  MB1 nb XMB  MB2 pb XMA  MT pb XMB  MB3 pb XMC
    MB4 b45 XMA  MB5 b45 XMB  MB6 b6 XMA  MP1 in XMA  MP2 in XMB
    MP3 mp3 XMA  MP4 mp4 XMA  MN3 mn3 XMA  MN4 mn4 XMA  MN1 mn12 XMA  MN2 mn12 XMB
    MO mo XMA  MDIN in XMDUM  MDB6 b6 XMDUM  MDP3 mp3 XMDUM  MDP4 mp4 XMDUM
    MDN3 mn3 XMDUM  MDN4 mn4 XMDUM
}

# each part's subcircuit, from its primitive's writer
proc part_text {suffix} {
    foreach {s row call} [::sautune::ota::parts] {
        if {$s eq $suffix} {
            return [::sautune::[lindex $call 0]_spice x_$s {*}[lrange $call 1 end]]
        }
    }
    error "no part $suffix"
}

# pins, model, total W and L of a device line
proc summary {line} {
    set m [expr {[catch {param $line m} v] ? 1 : $v}]
    list [lrange $line 1 5] [format %.3f [expr {[param $line w] * $m}]] [format %.3f [param $line l]]
}

proc schematic {} {
    set path [file join $::root build netlist mirror_ota.spice]
    if {![file exists $path]} { error "no $path (make netlist first)" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# devices whose pins, total W or L differ from their part's
proc mismatches {text} {
    set bad {}
    foreach {dev part line} $::owner {
        set want [summary [devline [part_text $part] $line]]
        set got [summary [devline $text X$dev]]
        if {$got ne $want} { lappend bad $dev }
    }
    return $bad
}

test ota-parts-1 {every schematic MOS has its part's pins, total W and L} -body {
    mismatches [schematic]
} -result {}

test ota-parts-4 {MT at half its width, or MB1 at twice its width, is found} -body {
    set text [schematic]
    list [mismatches [regsub -line {^(XMT .* m=)2$} $text {\11}]] \
         [mismatches [regsub -line {^(XMB1 .* m=)1$} $text {\12}]]
} -result {MT MB1}

test ota-parts-5 {a schematic without MO fails} -body {
    mismatches [regsub -line {^XMO .*$} [schematic] {}]
} -returnCodes error -match glob -result "no device XMO *"

test ota-parts-2 {every MOS of the schematic belongs to a part} -body {
    set bad {}
    foreach line [devlines [schematic]] {
        if {![string match *mos* [lindex $line 5]]} continue
        set dev [string range [lindex $line 0] 1 end]
        if {$dev ni [lmap {d p l} $owner {set d}]} { lappend bad $dev }
    }
    set bad
} -result {}

# The schematic holds C_G as one plate of the array's whole active area,
# which LVS matches after it merges the array's parallel units.
test ota-parts-3 {C_G: the schematic's plate area equals the array's active area} -body {
    set area 0.0
    foreach line [devlines [schematic]] {
        if {[lindex $line 3] ne "cap_cmim"} continue
        if {[lrange $line 1 2] ne {G VSS}} { return "plates [lrange $line 1 2]" }
        set m [expr {[catch {param $line m} v] ? 1 : $v}]
        set area [expr {$area + $m * [param $line w] * [param $line l]}]
    }
    set xca [devline [part_text cg] XCA]
    set array [expr {[param $xca m] * [param $xca w] * [param $xca l]}]
    list [format %.2f $area] [format %.2f $array]
} -result {6658.56 6658.56}

finish
