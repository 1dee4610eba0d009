# ------------------------------------------------------------------------
# tests/lib_rppd_bench.test
# Ladder bench figures on ideal stand-in ladders, by hand
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# The bench runs in ngspice on a stand-in rpl_64_1x1285 of ideal
# resistors whose values are known, so each figure can be worked out here.
set dir [file join /tmp sautune-ladder-test-[pid]]
file delete -force $dir
file mkdir $dir
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset numdgt=10"
close $f
set env(SPICE_USERINIT_DIR) $dir

set f [open [file join $root benches ladder.sp]]
set bench [read $f]
close $f
# the title line goes; the stand-in's deck brings its own
set bench [join [lrange [split $bench \n] 1 end] \n]

# unit of the stand-ins: rsh 260, 1/1.285 um, heads of 35 Ohm um
set rkit [expr {260.0 * 1.285 / 1.012 + 70.0}]

# ---- helpers ----------------------------------------------------------------

# run the bench on a ladder of resistors RS (T0 -> T64, 64 values);
# HOLES drops those units. Returns a dict of the printed figures.
proc run_bench {name rs {holes {}}} {
    set taps {}
    for {set k 0} {$k <= 64} {incr k} { lappend taps T$k }
    set deck "* $name\n.param rsh_rppd=260\n.param vdd=3.3\n"
    append deck ".subckt rpl_64_1x1285 VSS [join $taps]\n"
    for {set i 0} {$i < 64} {incr i} {
        if {$i in $holes} continue
        append deck "R$i T$i T[expr {$i + 1}] [lindex $rs $i]\n"
    }
    append deck ".ends\n$::bench"
    set path [file join $::dir $name.sp]
    set f [open $path w]
    puts $f $deck
    close $f
    catch {exec ngspice -b $path 2>@1} out
    set got [dict create log $out]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set got $key $value
    }
    return $got
}

# 64 units of R, with UNIT i set to VALUE for each pair in ARGS
proc ladder {r args} {
    set rs [lrepeat 64 $r]
    foreach {i v} $args { lset rs $i $v }
    return $rs
}

# worst |INL| and its tap against the end-point line, by hand
proc hand_inl {rs} {
    set total 0.0
    foreach r $rs { set total [expr {$total + $r}] }
    set lsb [expr {$total / 64.0}]
    set sum 0.0
    set worst 0.0
    set tap 0
    for {set k 1} {$k < 64} {incr k} {
        set sum [expr {$sum + [lindex $rs [expr {$k - 1}]]}]
        set inl [expr {($sum - $k * $lsb) / $lsb}]
        if {abs($inl) > $worst} { set worst [expr {abs($inl)}]; set tap $k }
    }
    return [list $worst $tap]
}

proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * max(abs($b), 1e-12)} }

# ---- resistance and step ------------------------------------------------

test bench-r-1 {equal units of R_kit: r_unit, step and r_kit as worked out} -body {
    set g [run_bench even [ladder $rkit]]
    list [near [dict get $g r_unit_ohm] $rkit] [near [dict get $g r_kit_ohm] $rkit] \
         [near [dict get $g step_mv] [expr {$rkit * 1e-3}]] \
         [near [dict get $g r_end_ohm] [expr {64 * $rkit}]] \
         [expr {[dict get $g r_err_pct] < 1e-6}]
} -result {1 1 1 1 1}

# just past and just inside the row's 5 %, in both directions
foreach {name factor want} {
    high-past   1.051  5.1
    high-inside 1.049  4.9
    low-past    0.949  5.1
    low-inside  0.951  4.9
} {
    test bench-r-$name "units of R_kit x $factor: r_err_pct = $want" -body {
        set g [run_bench r$factor [ladder [expr {$rkit * $factor}]]]
        list [near [dict get $g r_err_pct] $want 1e-4] [near [dict get $g r_end_err_pct] $want 1e-4]
    } -result {1 1}
}

# ---- INL: the worst tap in both orders and both signs ------------------

foreach {name pairs} {
    big-first      {10 1.20 50 0.90}
    big-last       {10 0.90 50 1.20}
    negative-first {10 0.80 50 1.10}
    negative-last  {10 1.10 50 0.80}
    one-end        {0 1.30}
    other-end      {63 1.30}
} {
    test bench-inl-$name "outlier units $pairs: worst |INL| and its tap as by hand" -body {
        set spec {}
        foreach {i m} $pairs { lappend spec $i [expr {$rkit * $m}] }
        set rs [ladder $rkit {*}$spec]
        set g [run_bench inl-$name $rs]
        lassign [hand_inl $rs] worst tap
        list [near [dict get $g inl_lsb] $worst 1e-5] [expr {int([dict get $g inl_tap])}] [expr {$tap}]
    } -match regexp -result {^1 (\d+) \1$}
}

# one unit 63/64 x 0.51 LSB high puts 0.51 LSB on tap 1; the row fails it
foreach {name lsb} {past 0.51 inside 0.49} {
    test bench-inl-limit-$name "one unit high by $lsb LSB at tap 1: inl_lsb = $lsb" -body {
        # INL(1) = a (1 - 1/64) / (1 + a/64) for unit 0 high by a
        set a [expr {$lsb / (63.0 / 64 - $lsb / 64.0)}]
        set g [run_bench lim-$name [ladder $rkit 0 [expr {$rkit * (1 + $a)}]]]
        list [near [dict get $g inl_lsb] $lsb 1e-5] [expr {int([dict get $g inl_tap])}]
    } -result {1 1}
}

test bench-mid-1 {inl_mid_lsb is the signed INL of T32} -body {
    # unit 20 high by 10 %: T32 lies above the line by 0.1 (1 - 32/64) / (1 + 0.1/64)
    set g [run_bench mid [ladder $rkit 20 [expr {$rkit * 1.1}]]]
    near [dict get $g inl_mid_lsb] [expr {0.1 * 0.5 / (1 + 0.1 / 64)}] 1e-5
} -result 1

test bench-taps-1 {vtK are the tap voltages: vt0 = 1.2 V, vt64 = 1.2 V + 64 steps} -body {
    set g [run_bench taps [ladder $rkit]]
    list [near [dict get $g vt0] 1.2] [near [dict get $g vt64] [expr {1.2 + 64 * $rkit * 1e-6}]] \
         [near [dict get $g vt32] [expr {1.2 + 32 * $rkit * 1e-6}]]
} -result {1 1 1}

# ---- broken input ---------------------------------------------------------

test bench-broken-1 {a unit missing (T40 to T41 open): no figure is printed} -body {
    set g [run_bench open [ladder $rkit] {40}]
    list [dict exists $g inl_lsb] [dict exists $g r_err_pct]
} -result {0 0}

test bench-broken-2 {a stand-in without the cell's name: ngspice fails, no figure} -body {
    set deck "* noname\n.param rsh_rppd=260\n.param vdd=3.3\n$bench"
    set path [file join $dir noname.sp]
    set f [open $path w]; puts $f $deck; close $f
    catch {exec ngspice -b $path 2>@1} out
    list [regexp -line {^inl_lsb = } $out] [regexp -line {^r_err_pct = } $out]
} -result {0 0}

test bench-broken-3 {no rsh_rppd from the kit: ngspice fails, no figure} -body {
    set rs [ladder $rkit]
    set g [run_bench norsh $rs]
    set deck [string map {".param rsh_rppd=260\n" ""} [read [set f [open [file join $dir norsh.sp]]]]]
    close $f
    set f [open [file join $dir norsh.sp] w]; puts $f $deck; close $f
    catch {exec ngspice -b [file join $dir norsh.sp] 2>@1} out
    list [regexp -line {^inl_lsb = } $out] [regexp -line {^r_err_pct = } $out]
} -result {0 0}

file delete -force $dir
finish
