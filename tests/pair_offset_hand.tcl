#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/pair_offset_hand.tcl
# Second simulations behind the pair_offset figures
# ------------------------------------------------------------------------

set name pair_offset_hand
# run from the project's root
set out  [file normalize build/signoff/pair_offset_hand]

source [file join [file dirname [file normalize [info script]]] hand_setup.tcl]

# pairs of the bench: suffix of the printed names, cell, instance, B's gate
set pairs {
    n  ccp_n100_ring  Xn   gbn
    p  ccp_p100_nring Xp   gbp
    n4 ccp_n4         Xn4  gbn4
    p4 ccp_p4         Xp4  gbp4
}

# ---- the bench through signoff, 40 mismatch samples -------------------------

set sum [sim signoff/prims.toml pair_offset --corner tt --out $out]
set run [file join $out spec pair_offset tt]
set init [file join $out spice]
foreach f [list [file join $run run.sp] [file join $run run.log] [file join $init .spiceinit]] {
    if {![file exists $f]} { fail "signoff sim left no $f" }
}

# "name = value" lines of a log, each named value exactly once
proc values {text names where} {
    set out [dict create]
    foreach n $names {
        set hits [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $text]
        if {[llength $hits] != 2} {
            fail "\"$n\" is printed [expr {[llength $hits] / 2}] times in $where, not once"
        }
        set v [lindex $hits 1]
        if {![isnumber $v]} { fail "\"$n = $v\" in $where is not a number" }
        dict set out $n $v
    }
    return $out
}

proc slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

set names {}
foreach {s cell inst gate} $pairs {
    lappend names vos_${s}_mv vs_$s gm_over_i_$s n_slope_$s nut_${s}_mv
}
set bench [values [slurp [file join $run run.log]] $names "the bench's log"]

# ngspice on DECK in the run's folder with signoff's start-up file
proc ngspice {deck text} {
    set path [file join $::run $deck]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    set ::env(SPICE_USERINIT_DIR) $::init
    set here [pwd]
    cd $::run
    set bad [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    if {$bad} {
        fail "ngspice on $deck failed:\n[string range $log end-2000 end]"
    }
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $log line]} {
        fail "ngspice on $deck: $line"
    }
    return $log
}

# ---- UT, n and nUT against the bench's own gm/I -----------------------------

set ut [expr {8.617333262e-5 * 300.15}]
foreach {s cell inst gate} $pairs {
    set gmi [dict get $bench gm_over_i_$s]
    set n [expr {1.0 / ($gmi * $ut)}]
    if {abs($n / [dict get $bench n_slope_$s] - 1) > 1e-6} {
        fail "n_slope_$s = [dict get $bench n_slope_$s], but 1/(UT gm/I) = $n"
    }
    if {abs(1000 * $n * $ut / [dict get $bench nut_${s}_mv] - 1) > 1e-6} {
        fail "nut_${s}_mv = [dict get $bench nut_${s}_mv], but 1000 n UT = [expr {1000 * $n * $ut}]"
    }
    if {$n < 1.0 || $n > 2.0} { fail "n_slope_$s = $n is no weak-inversion slope factor" }
}

# ---- a planted offset on B's gate, both signs -------------------------------

set deck [slurp [file join $run run.sp]]
foreach {s cell inst gate} $pairs {
    if {![regexp -line -indices "^$inst\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+($gate)\\s" $deck -> idx($s)]} {
        fail "no instance $inst with its GB on $gate in run.sp"
    }
}
# 5 mV for sign and scale, 2.1 and 1.9 uV just past and inside the small
# pairs' nominal rows (2 uV)
foreach plant {5 -5 0.0021 -0.0019} {
    # B's device sees its gate net less PLANT mV, like a VT higher by PLANT
    # Instances are replaced from the last one back, so the indices hold.
    set d $deck
    foreach s [lsort -command {apply {{a b} {
        expr {[lindex $::idx($b) 0] - [lindex $::idx($a) 0]}
    }}} [array names idx]] {
        lassign $idx($s) a b
        set node [string range $deck $a $b]
        set d [string replace $d $a $b ${node}_dut]
    }
    foreach {s cell inst gate} $pairs {
        set d [regsub -line "^($inst\\s)" $d "Vplant_$s $gate ${gate}_dut ${plant}m\n\\1"]
    }
    set got [values [ngspice planted_$plant.sp $d] {vos_n_mv vos_p_mv vos_n4_mv vos_p4_mv abs_vos_n4_mv abs_vos_p4_mv} \
        "the planted run ($plant mV)"]
    foreach {s cell inst gate} $pairs {
        set shift [expr {[dict get $got vos_${s}_mv] - [dict get $bench vos_${s}_mv]}]
        if {abs($shift - $plant) > 0.01 * abs($plant)} {
            fail "$s pair: a planted $plant mV moved vos by $shift mV"
        }
    }
    foreach s {n4 p4} {
        set past [expr {[dict get $got abs_vos_${s}_mv] > 0.002}]
        if {$past != (abs($plant) > 0.002)} {
            fail "$s pair: a planted $plant mV gave abs_vos_${s}_mv = [dict get $got abs_vos_${s}_mv] against 0.002 mV"
        }
    }
}

# ---- gm/I of A at a fixed source --------------------------------------------

# title, models and settings of the bench's run deck
set header [lindex [split $deck \n] 0]\n
foreach ln [split $deck \n] {
    if {[regexp {^\.(lib|include|option|temp|param vdd)} $ln]} { append header $ln\n }
}

# a +-1 mV step on each A's gate, its source held at the bench's V(S)
set fixed "$header
Vdd vdd 0 3.3
Vga ga 0 1.2
Vgb gb 0 1.2
Vdn vdn 0 2.2
Vgap gap 0 2.1
Vgbp gbp 0 2.1
Vdp vdp 0 1.1
"
foreach {s cell inst gate} $pairs {
    set vs [dict get $bench vs_$s]
    if {[string index $s 0] eq "n"} {
        append fixed "Vs$s s$s 0 $vs\nVma$s vdn da$s 0\nVmb$s vdn db$s 0\n"
        append fixed "X$s 0 s$s ga da$s gb db$s $cell\n"
    } else {
        append fixed "Vs$s s$s 0 $vs\nVma$s da$s vdp 0\nVmb$s db$s vdp 0\n"
        append fixed "X$s vdd s$s gap da$s gbp db$s $cell\n"
    }
}
append fixed ".control
alter @vga\[dc\] = 1.201
alter @vgap\[dc\] = 2.101
op
"
foreach {s cell inst gate} $pairs {
    append fixed "let ih$s = abs(i(vma$s))\nset ih$s = \$&ih$s\n"
}
append fixed "alter @vga\[dc\] = 1.199
alter @vgap\[dc\] = 2.099
op
"
# A raised gate turns an n device further on and a p device further off.
foreach {s cell inst gate} $pairs {
    set sign [expr {[string index $s 0] eq "n" ? 1 : -1}]
    append fixed "let fixed_gmi_$s = $sign * ln(\$ih$s / abs(i(vma$s))) / 0.002\nprint fixed_gmi_$s\n"
}
append fixed ".endc\n.end\n"

set got [values [ngspice fixed_source.sp $fixed] {fixed_gmi_n fixed_gmi_p fixed_gmi_n4 fixed_gmi_p4} "the fixed-source run"]
foreach {s cell inst gate} $pairs {
    set a [dict get $got fixed_gmi_$s]
    set b [dict get $bench gm_over_i_$s]
    if {!($a > 0) || abs($a / $b - 1) > 0.02} {
        fail "$s pair: gm/I at a fixed source $a 1/V, the bench's $b 1/V"
    }
}

# ---- mismatch against Pelgrom's law -----------------------------------------

# kit's delvto_mm and factuo_mm (V um, um) of the hv devices
set mm(n) {0.007 0.005}
set mm(p) {0.0045 0.004}

# the pair's cells as the cell list draws them
if {[catch {
    source [file join [pwd] lib load.tcl]
    source [file join [pwd] blocks prims_list.tcl]
} err]} {
    fail "cannot load the library: $err"
}
set report {}
foreach {s cell inst gate} $pairs {
    set i [lsearch -exact $::sautune_cells $cell]
    if {$i < 0} { fail "no $cell in blocks/prims_list.tcl" }
    lassign [lindex $::sautune_cells [expr {$i + 2}]] mos w l fingers
    set area [expr {$w * $l * $fingers}]
    lassign $mm($mos) dvt dfac
    set nut [expr {[dict get $bench nut_${s}_mv] * 1e-3}]
    set hand($s) [expr {1000 * sqrt(2) * hypot($dvt / sqrt($area), $nut * $dfac / sqrt($area))}]

    set vos {}
    for {set k 1} {$k <= 40} {incr k} {
        set path [file join $out spec pair_offset tt_sample_$k run.log]
        if {![file exists $path]} { fail "no log $path" }
        lappend vos [dict get [values [slurp $path] vos_${s}_mv "sample $k"] vos_${s}_mv]
    }
    set mean 0.0
    foreach v $vos { set mean [expr {$mean + $v / 40.0}] }
    set var 0.0
    foreach v $vos { set var [expr {$var + ($v - $mean)**2 / 39.0}] }
    set sigma($s) [expr {sqrt($var)}]
    # The bounds 0.6 and 1.5 let a factor of 2 fail.
    set ratio [expr {$sigma($s) / $hand($s)}]
    if {!($ratio > 0.6 && $ratio < 1.5)} {
        fail [format "%s pair: sigma of vos %.4g mV over 40 samples, by Pelgrom's law %.4g mV (ratio %.3f)" \
                  $s $sigma($s) $hand($s) $ratio]
    }
    append report [format " %s %.3f (hand %.3f)" $s $sigma($s) $hand($s)]
}
foreach t {n p} {
    set r [expr {$sigma(${t}4) / $sigma($t)}]
    if {!($r > 3 && $r < 7.5)} {
        fail [format "%s pairs: sigma of the 4 um2 pair over the 100 um2 pair is %.3f, Pelgrom's law gives 5" $t $r]
    }
    append report [format "; %s4/%s %.2f" $t $t $r]
}

puts "pair_offset tt: gm/I [join [lmap {s c i g} $pairs {format "%s %.4g (fixed source %.4g)" $s [dict get $bench gm_over_i_$s] [dict get $got fixed_gmi_$s]}] {, }] 1/V"
puts "sigma of vos (mV):$report"
puts "PASS $name"
exit 0
