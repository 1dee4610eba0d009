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

proc fail {why} {
    puts "FAIL $::name: $why"
    exit 1
}

# ---- plan of cmim_10p ---------------------------------------------------

# run from the project's root
set root [pwd]
if {[catch {
    source [file join $root lib load.tcl]
    source [file join $root blocks prims_list.tcl]
} err]} {
    fail "cannot load the library: $err"
}
set i [lsearch -exact $::sautune_cells cmim_10p]
if {$i < 0} { fail "no cmim_10p in blocks/prims_list.tcl" }
set params [lindex $::sautune_cells [expr {$i + 2}]]
lassign $params w l rows cols map
set P [::sautune::cmim::plan $w $l $rows $cols $map [::sautune::cmim::opts [lrange $params 5 end]]]
set nunits 0
dict for {k n} [dict get $P units] { incr nunits $n }
set unit_pf [expr {$w * $l * $carea + 2 * ($w + $l) * $cperi}]
set kit_pf [expr {$nunits * $unit_pf}]

# ---- the run ------------------------------------------------------------

set cmd [list signoff sim signoff/prims.toml cmim_ratio --corner tt --out $out]
if {[catch {exec {*}$cmd 2>@1} sum opts]} {
    fail "signoff sim did not run cleanly: $sum"
}
puts $sum
set dir [file join $out spec cmim_ratio tt]
foreach f {run.log cells.spice} {
    if {![file readable [file join $dir $f]]} { fail "no $dir/$f" }
}
set fh [open [file join $dir run.log]]
set log [read $fh]
close $fh
foreach n {c_a_pf c_b_pf c_total_pf ratio_err_pct abs_ratio_err_pct c_kit_pf total_dev_pct c_a_ramp_pf c_b_ramp_pf} {
    set found [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        fail "\"$n = value\" is printed [expr {[llength $found] / 2}] times in $dir/run.log, not once"
    }
    set v [lindex $found 1]
    if {![string is double -strict $v]} { fail "\"$n = $v\" is not a number" }
    set val($n) $v
}

# ---- hand values from the simulated netlist -----------------------------

# Each half is the sum of its cap_cmim units plus the extracted coupling
# from its bottom net to the two top nets.

set fh [open [file join $dir cells.spice]]
set text [string map {"\n+" " "} [read $fh]]
close $fh
set in 0
set dev [dict create]
set cw [dict create]
foreach ln [split $text \n] {
    if {[string match ".subckt cmim_10p *" $ln]} { set in 1; continue }
    if {!$in} continue
    if {[string match ".ends*" $ln]} break
    if {[regexp {^X\S+ (\S+) (\S+) cap_cmim (.*)$} $ln -> top bot rest]} {
        if {![regexp {\ml=([0-9.]+)u} $rest -> dl] || ![regexp {\mw=([0-9.]+)u} $rest -> dw]} {
            fail "cannot read the size of '$ln'"
        }
        set m 1
        regexp {\mm=([0-9]+)} $rest -> m
        set c [expr {$m * ($dw * $dl * $carea + 2 * ($dw + $dl) * $cperi)}]
        dict set dev "$top $bot" [expr {([dict exists $dev "$top $bot"] ? [dict get $dev "$top $bot"] : 0) + $c}]
    } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)} $ln -> a b v]} {
        if {![string is double -strict $v]} { fail "cannot read the value of '$ln'" }
        foreach key [list "$a $b" "$b $a"] {
            dict set cw $key [expr {([dict exists $cw $key] ? [dict get $cw $key] : 0) + $v * 1e12}]
        }
    } elseif {[string trim $ln] ne "" && ![string match {[*R]*} $ln]} {
        fail "unread line in the simulated netlist: '$ln'"
    }
}
proc get {d key} { expr {[dict exists $d $key] ? [dict get $d $key] : 0.0} }
foreach {h bot} {a BA b BB} {
    set hand($h) [expr {[get $dev "TA $bot"] + [get $dev "TB $bot"] + [get $cw "$bot TA"] + [get $cw "$bot TB"]}]
}
if {[get $dev "TA BA"] == 0 || [get $dev "TB BB"] == 0} {
    fail "the simulated netlist holds no unit of A or of B"
}

# ---- checks -------------------------------------------------------------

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
if {abs($val(c_kit_pf) / $kit_pf - 1) > 1e-9} {
    fail "c_kit_pf = $val(c_kit_pf), the plan's $nunits units give $kit_pf pF"
}
set dev_pct [expr {100 * (($val(c_a_pf) + $val(c_b_pf)) / $kit_pf - 1)}]
if {abs($val(total_dev_pct) - $dev_pct) > 1e-6} {
    fail "total_dev_pct = $val(total_dev_pct), the hand value is $dev_pct"
}
puts [format "hand: C_A %.6f pF, C_B %.6f pF, ratio %+.5f %%, kit %.4f pF (%d units of %.4f fF)" \
    $hand(a) $hand(b) $ratio_hand $kit_pf $nunits [expr {$unit_pf * 1000}]]
puts "PASS $name"
exit 0
