# ------------------------------------------------------------------------
# tests/lib_step_study.test
# Netlist edits, waveforms and dip of the step study
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root study step_study.tcl]

proc near {a b rel} { expr {abs($a - $b) <= $rel*abs($b)} }

# ---- netlist edits ----------------------------------------------------------

set net ".subckt top A B\nXC A B cap\nR1 A B 1k\n.ends\n.subckt cell A\nR1 A 0 1k\n.ends\n"

test step-edit-1 {a line replaced in its own subckt only} -body {
    step_study::edit $net {{cell {R1 A 0 1k} {R1 A 0 2k}}}
} -result ".subckt top A B\nXC A B cap\nR1 A B 1k\n.ends\n.subckt cell A\nR1 A 0 2k\n.ends\n"

test step-edit-2 {an empty old line adds the new one before .ends} -body {
    step_study::edit $net {{top {} {XF A B cap}}}
} -result ".subckt top A B\nXC A B cap\nR1 A B 1k\nXF A B cap\n.ends\n.subckt cell A\nR1 A 0 1k\n.ends\n"

test step-edit-3 {a line missing from the subckt fails} -body {
    step_study::edit $net {{cell {XC A B cap} {XC A 0 cap}}}
} -returnCodes error -result {step_study: 'XC A B cap' occurs 0 times in cell}

test step-edit-4 {a line found twice fails} -body {
    step_study::edit ".subckt cell A\nR1 A 0 1k\nR1 A 0 1k\n.ends\n" {{cell {R1 A 0 1k} {R2 A 0 1k}}}
} -returnCodes error -result {step_study: 'R1 A 0 1k' occurs 2 times in cell}

test step-edit-5 {an unknown subckt fails} -body {
    step_study::edit $net {{mirror {} {R9 A 0 1}}}
} -returnCodes error -result {step_study: no subckt mirror in the netlist}

test step-edit-6 {a subckt without .ends fails} -body {
    step_study::edit ".subckt cell A\nR1 A 0 1k\n" {{cell {} {R9 A 0 1}}}
} -returnCodes error -result {step_study: subckt cell has no .ends}

test step-variant-1 {an unknown variant fails} -body {
    step_study::variant_netlist none [tcltest::temporaryDirectory]
} -returnCodes error -result {step_study: no variant 'none'}

# ---- waveforms --------------------------------------------------------------

proc wave {text} {
    set file [file join [tcltest::temporaryDirectory] step_wave.txt]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

test step-columns-1 {named columns as lists} -body {
    step_study::columns [wave " time v(in)\n 0 1.2\n 1e-3 1.3\n"]
} -result {time {0 1e-3} v(in) {1.2 1.3}}

test step-columns-2 {a ragged row fails} -body {
    step_study::columns [wave " time v(in)\n 0 1.2\n 1e-3\n"]
} -returnCodes error -match glob -result {*row ' 1e-3' has 1 values, not 2}

test step-columns-3 {a garbled value fails} -body {
    step_study::columns [wave " time v(in)\n 0 1.2\n 1e-3 1.3x\n"]
} -returnCodes error -match glob -result {*'1.3x' is not a number}

test step-columns-4 {an empty file fails} -body {
    step_study::columns [wave ""]
} -returnCodes error -match glob -result {*holds no waveform}

# ---- dip --------------------------------------------------------------------

test step-dip-1 {the least Io after t0, early in the record} -body {
    lassign [step_study::dip {0 1 2 3 4} {1.0 0.5 0.98 1.0 1.2} 1.0 0] pct below
    list $pct [near $below 2.48 1e-9]
} -result {50.0 1}

test step-dip-2 {the least Io late in the record} -body {
    lassign [step_study::dip {0 1 2 3 4} {1.0 1.2 1.0 0.98 0.5} 1.0 0.5] pct below
    list $pct [near $below 1.5 1e-9]
} -result {50.0 1}

test step-dip-3 {a dip before t0 is not counted} -body {
    step_study::dip {0 1 2 3} {0.5 1.0 1.0 1.1} 1.0 1.5
} -result {0.0 0.0}

test step-dip-4 {just past 1 %: below 99 % for part of a step} -body {
    lassign [step_study::dip {0 1 2} {1.0 0.9899 1.0} 1.0 0] pct below
    list [near $pct 1.01 1e-9] [expr {$below > 0}]
} -result {1 1}

test step-dip-5 {just inside 1 %: never below 99 %} -body {
    lassign [step_study::dip {0 1 2} {1.0 0.9901 1.0} 1.0 0] pct below
    list [near $pct 0.99 1e-9] $below
} -result {1 0.0}

test step-dip-6 {Io above its start everywhere: no dip} -body {
    step_study::dip {0 1 2} {1.0 1.5 2.0} 1.0 0
} -result {0.0 0.0}

test step-dip-7 {time and Io of unequal length fail} -body {
    step_study::dip {0 1 2} {1.0 1.0} 1.0 0
} -returnCodes error -match glob -result {*differ in length*}

test step-dip-8 {no sample after t0 fails} -body {
    step_study::dip {0 1 2} {1.0 1.0 1.0} 1.0 5
} -returnCodes error -result {step_study: no sample after 5 s}

test step-dip-9 {a start that is not positive fails} -body {
    step_study::dip {0 1 2} {1.0 1.0 1.0} 0.0 0
} -returnCodes error -match glob -result {*must be positive}

# ---- decks ------------------------------------------------------------------

test step-compose-1 {models after the title, includes absolute, params before .end} -setup {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join [tcltest::temporaryDirectory] step_benches]
    file mkdir $dir
    set deck [file join $dir bench.sp]
    set fh [open $deck w]; puts -nonewline $fh "title\n.include probe.inc\n.end\n"; close $fh
    set folder [file join [tcltest::temporaryDirectory] step_case]
} -body {
    set fh [open [step_study::compose $deck $folder ss 85 /n/mirror.spice {gain 0.1} {{* extra}}]]
    set lines [split [read $fh] \n]
    close $fh
    list [lindex $lines 0] [regexp {mos_ss$} [lindex $lines 2]] [regexp {res_wcs$} [lindex $lines 3]] \
        [regexp {cap_wcs$} [lindex $lines 4]] [lindex $lines 5] [lindex $lines 6] \
        [lindex $lines 7] [lrange $lines 8 10] [file exists [file join $folder .spiceinit]]
} -cleanup {
    file delete -force $dir $folder
} -result [list title 1 1 1 {.temp 85} {.include /n/mirror.spice} \
    ".include [file join [tcltest::temporaryDirectory] step_benches probe.inc]" \
    {{.param gain=0.1} {* extra} .end} 1]

test step-compose-2 {a deck without .end fails} -setup {
    set deck [file join [tcltest::temporaryDirectory] step_noend.sp]
    set fh [open $deck w]; puts -nonewline $fh "title\nR1 A 0 1\n"; close $fh
} -body {
    step_study::compose $deck [file join [tcltest::temporaryDirectory] step_case] tt 27 x.spice {} {}
} -cleanup {
    file delete -force $deck [file join [tcltest::temporaryDirectory] step_case]
} -returnCodes error -match glob -result {*has no .end}

file delete -force [file join [tcltest::temporaryDirectory] step_wave.txt]
finish
