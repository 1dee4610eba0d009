#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/cmim_hand.tcl
# cmim_ratio figures against a hand calculation
# ------------------------------------------------------------------------

set name  cmim_hand
set out   build/signoff/cmim_hand

# kit's CMIMA and CMIMP in pF/um2 and pF/um
set carea 1.5e-3
set cperi 40e-6

source [file join [file dirname [file normalize [info script]]] hand_setup.tcl]

# ---- plans of both arrays ---------------------------------------------------

# run from the project's root
set root [pwd]
if {[catch {
    source [file join $root lib load.tcl]
    source [file join $root blocks prims_list.tcl]
} err]} {
    fail "cannot load the library: $err"
}
foreach cell {cmim_10p cmim_1to3} {
    set i [lsearch -exact $::sautune_cells $cell]
    if {$i < 0} { fail "no $cell in blocks/prims_list.tcl" }
    set params [lindex $::sautune_cells [expr {$i + 2}]]
    lassign $params w l rows cols map
    set P [::sautune::cmim::plan $w $l $rows $cols $map [::sautune::cmim::opts [lrange $params 5 end]]]
    set units($cell) [dict get $P units]
    set nunits($cell) 0
    dict for {k n} $units($cell) { incr nunits($cell) $n }
    set unit_pf($cell) [expr {$w * $l * $carea + 2 * ($w + $l) * $cperi}]
    set kit_pf($cell) [expr {$nunits($cell) * $unit_pf($cell)}]
}
if {[dict get $units(cmim_1to3) A] != 1 || [dict get $units(cmim_1to3) B] != 3} {
    fail "cmim_1to3 is planned with units $units(cmim_1to3), not 1 of A and 3 of B"
}

# ---- the run ----------------------------------------------------------------

set sum [sim signoff/prims.toml cmim_ratio --corner tt --out $out]
puts $sum
set dir [file join $out spec cmim_ratio tt]
foreach f {run.log cells.spice} {
    if {![file readable [file join $dir $f]]} { fail "no $dir/$f" }
}
set fh [open [file join $dir run.log]]
set log [read $fh]
close $fh
foreach n {c_a_pf c_b_pf c_total_pf ratio_err_pct abs_ratio_err_pct c_kit_pf total_dev_pct c_a_ramp_pf c_b_ramp_pf
           c_a_1to3_ff c_b_1to3_ff c_total_1to3_ff ratio_1to3 ratio_1to3_err_pct abs_ratio_1to3_err_pct
           c_kit_1to3_ff total_1to3_dev_pct c_a_1to3_ramp_ff c_b_1to3_ramp_ff} {
    set found [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        fail "\"$n = value\" is printed [expr {[llength $found] / 2}] times in $dir/run.log, not once"
    }
    set v [lindex $found 1]
    if {![isnumber $v]} { fail "\"$n = $v\" is not a number" }
    set val($n) $v
}

# ---- hand values from the simulated netlist ---------------------------------

# Each half is the sum of its cap_cmim units plus the extracted coupling
# from its bottom net to the two top nets.

set fh [open [file join $dir cells.spice]]
set text [string map {"\n+" " "} [read $fh]]
close $fh
proc get {d key} { expr {[dict exists $d $key] ? [dict get $d $key] : 0.0} }

# C_A and C_B of CELL in pF, from its units and extracted coupling
proc halves {text cell} {
    set in 0
    set dev [dict create]
    set cw [dict create]
    foreach ln [split $text \n] {
        if {[string match ".subckt $cell *" $ln]} { set in 1; continue }
        if {!$in} continue
        if {[string match ".ends*" $ln]} break
        if {[regexp {^X\S+ (\S+) (\S+) cap_cmim (.*)$} $ln -> top bot rest]} {
            if {![regexp {\ml=([0-9.]+)u} $rest -> dl] || ![regexp {\mw=([0-9.]+)u} $rest -> dw]} {
                fail "cannot read the size of '$ln'"
            }
            set m 1
            regexp {\mm=([0-9]+)} $rest -> m
            set c [expr {$m * ($dw * $dl * $::carea + 2 * ($dw + $dl) * $::cperi)}]
            dict set dev "$top $bot" [expr {[get $dev "$top $bot"] + $c}]
        } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)} $ln -> a b v]} {
            if {![isnumber $v]} { fail "cannot read the value of '$ln'" }
            foreach key [list "$a $b" "$b $a"] {
                dict set cw $key [expr {[get $cw $key] + $v * 1e12}]
            }
        } elseif {[string trim $ln] ne "" && ![string match {[*R]*} $ln]} {
            fail "unread line in the simulated netlist: '$ln'"
        }
    }
    if {!$in} { fail "no subcircuit $cell in the simulated netlist" }
    if {[get $dev "TA BA"] == 0 || [get $dev "TB BB"] == 0} {
        fail "the simulated $cell holds no unit of A or of B"
    }
    set out {}
    foreach bot {BA BB} {
        lappend out [expr {[get $dev "TA $bot"] + [get $dev "TB $bot"] + [get $cw "$bot TA"] + [get $cw "$bot TB"]}]
    }
    return $out
}
lassign [halves $text cmim_10p] hand(a) hand(b)
lassign [halves $text cmim_1to3] hand3(a) hand3(b)

# ---- checks -----------------------------------------------------------------

# Each bound is tight enough to catch a factor of 2, of 2 pi or a swapped half.

foreach h {a b} {
    set v $val(c_${h}_pf)
    if {abs($v / $hand($h) - 1) > 1e-4} {
        fail "c_${h}_pf = $v, the hand value is $hand($h) pF"
    }
    set r $val(c_${h}_ramp_pf)
    if {abs($r / $v - 1) > 1e-4} {
        fail "c_${h}_ramp_pf = $r differs from c_${h}_pf = $v"
    }
}
set ratio [expr {100 * ($val(c_a_pf) / $val(c_b_pf) - 1)}]
if {abs($val(ratio_err_pct) - $ratio) > 1e-6} {
    fail "ratio_err_pct = $val(ratio_err_pct), 100 (c_a/c_b - 1) = $ratio"
}
set ratio_hand [expr {100 * ($hand(a) / $hand(b) - 1)}]
if {abs($val(ratio_err_pct) - $ratio_hand) > 0.002} {
    fail "ratio_err_pct = $val(ratio_err_pct) %, the hand ratio gives $ratio_hand %"
}
if {$val(abs_ratio_err_pct) != abs($val(ratio_err_pct))} {
    fail "abs_ratio_err_pct = $val(abs_ratio_err_pct) is not |ratio_err_pct|"
}
if {abs($val(c_kit_pf) / $kit_pf(cmim_10p) - 1) > 1e-9} {
    fail "c_kit_pf = $val(c_kit_pf), the plan's $nunits(cmim_10p) units give $kit_pf(cmim_10p) pF"
}
set dev_pct [expr {100 * (($val(c_a_pf) + $val(c_b_pf)) / $kit_pf(cmim_10p) - 1)}]
if {abs($val(total_dev_pct) - $dev_pct) > 1e-6} {
    fail "total_dev_pct = $val(total_dev_pct), the hand value is $dev_pct"
}

# ---- cmim_1to3, in fF -------------------------------------------------------

foreach h {a b} {
    set v $val(c_${h}_1to3_ff)
    set want [expr {1000 * $hand3($h)}]
    if {abs($v / $want - 1) > 1e-4} {
        fail "c_${h}_1to3_ff = $v, the hand value is $want fF"
    }
    set r $val(c_${h}_1to3_ramp_ff)
    if {abs($r / $v - 1) > 1e-4} {
        fail "c_${h}_1to3_ramp_ff = $r differs from c_${h}_1to3_ff = $v"
    }
}
set ratio3 [expr {$val(c_b_1to3_ff) / $val(c_a_1to3_ff)}]
if {abs($val(ratio_1to3) / $ratio3 - 1) > 1e-6} {
    fail "ratio_1to3 = $val(ratio_1to3), c_b_1to3_ff / c_a_1to3_ff = $ratio3"
}
set err3 [expr {100 * ($ratio3 / 3 - 1)}]
if {abs($val(ratio_1to3_err_pct) - $err3) > 1e-6} {
    fail "ratio_1to3_err_pct = $val(ratio_1to3_err_pct), 100 (c_b/(3 c_a) - 1) = $err3"
}
set err3_hand [expr {100 * ($hand3(b) / (3 * $hand3(a)) - 1)}]
if {abs($val(ratio_1to3_err_pct) - $err3_hand) > 0.002} {
    fail "ratio_1to3_err_pct = $val(ratio_1to3_err_pct) %, the hand ratio gives $err3_hand %"
}
# ngspice prints a negative value with one digit less
if {abs($val(abs_ratio_1to3_err_pct) - abs($val(ratio_1to3_err_pct))) > 1e-9 * abs($val(ratio_1to3_err_pct))} {
    fail "abs_ratio_1to3_err_pct = $val(abs_ratio_1to3_err_pct) is not |ratio_1to3_err_pct|"
}
if {abs($val(c_kit_1to3_ff) / (1000 * $kit_pf(cmim_1to3)) - 1) > 1e-9} {
    fail "c_kit_1to3_ff = $val(c_kit_1to3_ff), the plan's $nunits(cmim_1to3) units give [expr {1000 * $kit_pf(cmim_1to3)}] fF"
}
set dev3_pct [expr {100 * (($val(c_a_1to3_ff) + $val(c_b_1to3_ff)) / (1000 * $kit_pf(cmim_1to3)) - 1)}]
if {abs($val(total_1to3_dev_pct) - $dev3_pct) > 1e-6} {
    fail "total_1to3_dev_pct = $val(total_1to3_dev_pct), the hand value is $dev3_pct"
}

puts [format "hand: C_A %.6f pF, C_B %.6f pF, ratio %+.5f %%, kit %.4f pF (%d units of %.4f fF)" \
    $hand(a) $hand(b) $ratio_hand $kit_pf(cmim_10p) $nunits(cmim_10p) [expr {$unit_pf(cmim_10p) * 1000}]]
puts [format "hand: cmim_1to3 C_A %.4f fF, C_B %.4f fF, C_B/C_A %+.4f %% from 3, kit %.4f fF" \
    [expr {1000 * $hand3(a)}] [expr {1000 * $hand3(b)}] $err3_hand [expr {1000 * $kit_pf(cmim_1to3)}]]
puts "PASS $name"
exit 0
