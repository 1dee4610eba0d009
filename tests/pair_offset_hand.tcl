#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/pair_offset_hand.tcl
# Second simulations behind the pair_offset figures
# ------------------------------------------------------------------------

set name pair_offset_hand
# run from the project's root
set out  [file normalize build/signoff/pair_offset_hand]

proc fail {why} {
    puts "FAIL $::name: $why"
    exit 1
}

# ---- the bench through signoff, no mismatch -----------------------------

set cmd [list signoff sim signoff/prims.toml pair_offset --corner tt --samples 0 --out $out]
if {[catch {exec {*}$cmd 2>@1} sum opts]} {
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        fail "signoff sim exited with code [lindex $code 2]:\n$sum"
    }
    fail "signoff sim could not run: $sum"
}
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
        if {![string is double -strict $v]} { fail "\"$n = $v\" in $where is not a number" }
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

set bench [values [slurp [file join $run run.log]] \
    {vos_n_mv vos_p_mv vs_n vs_p gm_over_i_n gm_over_i_p n_slope_n n_slope_p nut_n_mv nut_p_mv} \
    "the bench's log"]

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

# ---- UT, n and nUT against the bench's own gm/I -------------------------

set ut [expr {8.617333262e-5 * 300.15}]
foreach s {n p} {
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

# ---- a planted offset on B's gate, both signs ---------------------------

set deck [slurp [file join $run run.sp]]
foreach {s x} {n {^Xn\s+\S+\s+\S+\s+\S+\s+\S+\s+(gbn)\s} p {^Xp\s+\S+\s+\S+\s+\S+\s+\S+\s+(gbp)\s}} {
    if {![regexp -line -indices $x $deck -> idx($s)]} {
        fail "no instance X$s with its GB on gb$s in run.sp"
    }
}
foreach plant {5 -5} {
    # B's device sees its gate net less PLANT mV, like a VT higher by PLANT
    set d $deck
    foreach {s node} {p gbp n gbn} {
        lassign $idx($s) a b
        set d [string replace $d $a $b ${node}_dut]
    }
    set d [regsub -line {^(Xn\s)} $d "Vplant_n gbn gbn_dut ${plant}m\n\\1"]
    set d [regsub -line {^(Xp\s)} $d "Vplant_p gbp gbp_dut ${plant}m\n\\1"]
    set got [values [ngspice planted_$plant.sp $d] {vos_n_mv vos_p_mv} "the planted run ($plant mV)"]
    foreach s {n p} {
        set shift [expr {[dict get $got vos_${s}_mv] - [dict get $bench vos_${s}_mv]}]
        if {abs($shift - $plant) > 0.01 * abs($plant)} {
            fail "$s pair: a planted $plant mV moved vos by $shift mV"
        }
    }
}

# ---- gm/I of A at a fixed source ----------------------------------------

# title, models and settings of the bench's run deck
set header [lindex [split $deck \n] 0]\n
foreach ln [split $deck \n] {
    if {[regexp {^\.(lib|include|option|temp|param vdd)} $ln]} { append header $ln\n }
}

# a +-1 mV step on each A's gate, its source held at the bench's V(S)
set vsn [dict get $bench vs_n]
set vsp [dict get $bench vs_p]
set fixed "$header
Vdd vdd 0 3.3
Vga ga 0 1.2
Vgb gb 0 1.2
Vsn sn 0 $vsn
Vdn vdn 0 2.2
Vman vdn dan 0
Vmbn vdn dbn 0
Xn 0 sn ga dan gb dbn ccp_n100_ring
Vgap gap 0 2.1
Vgbp gbp 0 2.1
Vsp sp 0 $vsp
Vdp vdp 0 1.1
Vmap dap vdp 0
Vmbp dbp vdp 0
Xp vdd sp gap dap gbp dbp ccp_p100_nring
.control
alter @vga\[dc\] = 1.201
alter @vgap\[dc\] = 2.101
op
let ihn = i(vman)
let ihp = i(vmap)
set ihn = \$&ihn
set ihp = \$&ihp
alter @vga\[dc\] = 1.199
alter @vgap\[dc\] = 2.099
op
let fixed_gmi_n = ln(\$ihn / i(vman)) / 0.002
let fixed_gmi_p = ln(i(vmap) / \$ihp) / 0.002
print fixed_gmi_n fixed_gmi_p
.endc
.end
"
set got [values [ngspice fixed_source.sp $fixed] {fixed_gmi_n fixed_gmi_p} "the fixed-source run"]
foreach s {n p} {
    set a [dict get $got fixed_gmi_$s]
    set b [dict get $bench gm_over_i_$s]
    if {!($a > 0) || abs($a / $b - 1) > 0.02} {
        fail "$s pair: gm/I at a fixed source $a 1/V, the bench's $b 1/V"
    }
}

puts "pair_offset tt: vos_n [dict get $bench vos_n_mv] mV, vos_p [dict get $bench vos_p_mv] mV;\
 gm/I n [dict get $bench gm_over_i_n] (fixed source [dict get $got fixed_gmi_n]),\
 p [dict get $bench gm_over_i_p] (fixed source [dict get $got fixed_gmi_p]) 1/V"
puts "PASS $name"
exit 0
