# ------------------------------------------------------------------------
# tests/lib_dac_bench.test
# DAC bench figures on ideal stand-in DACs, by hand
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# The bench runs in ngspice on stand-ins for trim_dac: a ladder of ideal
# resistors, and a behavioural selector that puts the code's tap, plus an
# offset where a case asks for one, on VG2 through a fixed resistance.
set dir [file join /tmp sautune-dac-test-[pid]]
file delete -force $dir
file mkdir $dir
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset numdgt=10"
close $f
set env(SPICE_USERINIT_DIR) $dir

set f [open [file join $root benches dac.sp]]
set bench [read $f]
close $f
# the title line goes, as the stand-in's deck brings its own
set bench [join [lrange [split $bench \n] 1 end] \n]

set vg2c  1.2
set il    1e-6
set rpath 1e4
set codes {0 31 32 33 63}

# ---- helpers ----------------------------------------------------------------

proc tap {k} {
    expr {$k == 32 ? "VG2C" : "L$k"}
}

# stand-in trim_dac with the units RS (L0 to L64), an offset (V) at each
# code of the dict OFFSETS, and the device lines EXTRA
# Without VG2 no path joins the selector to VG2.
proc stand_in {rs {offsets {}} {extra {}} {vg2 1}} {
    set text ".subckt trim_dac VDD VSS VG2 VG2C L0 L31 L33 L63 L64 T0 T1 T2 T3 T4 T5\n"
    for {set i 0} {$i < 64} {incr i} {
        append text "R$i [tap $i] [tap [expr {$i + 1}]] [lindex $rs $i]\n"
    }
    append text "Bcode code VSS V = "
    for {set b 0} {$b < 6} {incr b} {
        append text [expr {$b ? " + " : ""}] "[expr {1 << $b}] * (v(T$b) > 1.65 ? 1 : 0)"
    }
    append text "\nBsel sel VSS V = 0"
    for {set k 0} {$k < 64} {incr k} {
        set off [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0}]
        append text "\n+ + (abs(v(code) - $k) < 0.5 ? v([tap $k]) + $off : 0)"
    }
    append text "\n"
    if {$vg2} { append text "Rpath sel VG2 $::rpath\n" }
    append text $extra
    return "$text.ends\n"
}

# figures that the bench prints on a stand-in, as a dict with its log
# The bench may be edited first by the string map EDIT.
proc run_bench {name standin {edit {}}} {
    set deck "* $name\n$standin[string map $edit $::bench]"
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

# tap voltages of the units RS with VG2C held and I_L from L64 to L0
proc taps {rs} {
    set v(32) $::vg2c
    for {set k 31} {$k >= 0} {incr k -1} {
        set v($k) [expr {$v([expr {$k + 1}]) - $::il * [lindex $rs $k]}]
    }
    for {set k 33} {$k <= 64} {incr k} {
        set v($k) [expr {$v([expr {$k - 1}]) + $::il * [lindex $rs [expr {$k - 1}]]}]
    }
    return [array get v]
}

# step (mV), signed INL of codes 31 to 33 (LSB) and the worst's code, by
# hand, for VG2 of each code in the dict SELECTED
proc hand {selected} {
    set lsb [expr {([dict get $selected 63] - [dict get $selected 0]) / 63.0}]
    set out [dict create step_mv [expr {1e3 * $lsb}] inl_lsb 0.0 inl_code {}]
    foreach k {31 32 33} {
        set inl [expr {([dict get $selected $k] - [dict get $selected 0]) / $lsb - $k}]
        dict set out inl${k}_lsb $inl
        if {abs($inl) > [dict get $out inl_lsb]} {
            dict set out inl_lsb [expr {abs($inl)}]
            dict set out inl_code $k
        }
    }
    return $out
}

# VG2 of each code: its tap plus the offset
proc selected {rs {offsets {}}} {
    set v [taps $rs]
    set out {}
    foreach k $::codes {
        set off [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0}]
        dict set out $k [expr {[dict get $v $k] + $off}]
    }
    return $out
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

proc ladder {r args} {
    set rs [lrepeat 64 $r]
    foreach {i value} $args { lset rs $i $value }
    return $rs
}

# the figures of GOT that are printed, of NAMES
proc printed {got names} {
    set out {}
    foreach n $names {
        if {[dict exists $got $n]} { lappend out $n }
    }
    return $out
}

set figures {step_mv inl_lsb step_mid_mv vg2_err_uv r_path_ohm i_vg2_pa}

# ---- ports -------------------------------------------------------------------

# The stand-in and the bench's instance follow the schematic's port order,
# so a change of trim_dac's ports shows here as well as in the runs.
test dac-ports {the netlist's ports, the stand-in's and the bench's Xdut agree} -body {
    set path [file join $root build netlist trim_dac.spice]
    set f [open $path]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    if {![regexp -line -nocase {^\.subckt trim_dac (.*)$} $text -> ports]} { error "no .subckt trim_dac in $path" }
    regexp -line {^\.subckt trim_dac (.*)$} [stand_in [ladder 400.0]] -> standin
    if {![regexp -line {^Xdut (.*) trim_dac$} $bench -> nodes]} { error "no Xdut line in the bench" }
    list [expr {$ports eq $standin}] [expr {[string tolower $ports] eq [string map {" 0 " " vss "} $nodes]}]
} -result {1 1}

# ---- equal units ------------------------------------------------------------

set even [ladder 400.0]
set got [run_bench even [stand_in $even]]

test dac-even-1 {400 Ohm units at 1 uA: a step of 0.4 mV, no INL, no error} -body {
    list [near [dict get $got step_mv] 0.4 1e-9] [near [dict get $got step_mid_mv] 0.4 1e-9] \
        [near [dict get $got inl_lsb] 0 1e-6] [near [dict get $got vg2_err_uv] 0 1e-3]
} -result {1 1 1 1}

test dac-even-2 {each code's VG2 and tap stand at VG2C + (k - 32) LSB} -body {
    set bad {}
    foreach k $codes {
        set want [expr {$vg2c + ($k - 32) * 4e-4}]
        foreach n [list v_code$k v_tap$k] {
            if {![near [dict get $got $n] $want 1e-9]} { lappend bad "$n = [dict get $got $n]" }
        }
    }
    set bad
} -result {}

test dac-even-3 {path resistance and leakage of the stand-in} -body {
    list [near [dict get $got r_path_ohm] $rpath 1e-3] [near [dict get $got i_vg2_pa] 0 1e-3]
} -result {1 1}

# ---- INL by hand, the worst at either end -----------------------------------

# Each case moves one unit and the opposite way one that keeps the line,
# so that one code stands out: code 31 at +0.25 LSB, code 33 at -0.2 LSB.
foreach {case rs worst} [list \
        high31 [ladder 400.0 1 500.0 31 300.0] 31 \
        low33  [ladder 400.0 32 320.0 62 480.0] 33] {
    set want [hand [selected $rs]]
    set got [run_bench $case [stand_in $rs]]
    test dac-inl-$case "INL against the end-point line by hand, worst at code $worst" -body {
        set bad {}
        foreach n {step_mv inl31_lsb inl32_lsb inl33_lsb inl_lsb} {
            if {![near [dict get $got $n] [dict get $want $n] 1e-6]} {
                lappend bad "$n = [dict get $got $n], by hand [dict get $want $n]"
            }
        }
        list [dict get $want inl_code] $bad
    } -result [list $worst {}]
}

# ---- selector error, the worst at either end --------------------------------

foreach {case offsets worst} {
        low0   {0 -5e-6 32 3e-6 63 1e-6}  5
        high63 {0 2e-6 32 -1e-6 63 7e-6}  7} {
    set got [run_bench sel_$case [stand_in $even $offsets]]
    test dac-error-$case "|V(VG2) - V(tap)| at codes 0, 32 and 63, worst $worst uV" -body {
        set bad {}
        foreach {k n} {0 err0_uv 32 err32_uv 63 err63_uv} {
            set want [expr {1e6 * [dict get $offsets $k]}]
            if {![near [dict get $got $n] $want 1e-4]} { lappend bad "$n = [dict get $got $n], set $want" }
        }
        list [near [dict get $got vg2_err_uv] $worst 1e-4] $bad
    } -result {1 {}}
}

# An offset at code 33, whose tap is no port of the row, moves the INL only.
set got [run_bench sel_code33 [stand_in $even {33 4e-5}]]
test dac-error-code33 {an offset at code 33 is INL, not selector error} -body {
    list [near [dict get $got inl_lsb] 0.1 1e-6] [near [dict get $got vg2_err_uv] 0 1e-3]
} -result {1 1}

# ---- faults: nothing printed, never a zero ----------------------------------

# VG2 open: gmin stepping may settle it at 0 V, which is no tap.
set got [run_bench open_vg2 [stand_in $even {} {} 0]]
test dac-fault-open {VG2 joined to nothing: no figure} -body {
    list [printed $got $figures] [printed $got {v_code0 v_code31 v_code32 v_code33 v_code63}]
} -result {{} {}}

# I_L into VSS at L10 instead of through the ladder
set got [run_bench short_l10 [stand_in $even {} "Rshort L10 VSS 1k\n"]]
test dac-fault-short {a tap shorted to VSS through 1 kOhm: no figure} -body {
    list [printed $got $figures] [regexp {I_L does not flow} [dict get $got log]]
} -result {{} 1}

# an op that fails at code 63 alone
set got [run_bench fail63 [stand_in $even {} "Bbad bad VSS V = v(code) > 62.5 ? sqrt(v(code) - 100) : 1\nRbad bad VSS 1k\n"]]
test dac-fault-op63 {no operating point at code 63: only its figures are left out} -body {
    list [printed $got $figures] [printed $got {v_code0 v_code31 v_code32 v_code33 v_code63}]
} -result {{r_path_ohm i_vg2_pa} {v_code0 v_code31 v_code32 v_code33}}

# a node the bench reads under a name that the circuit lacks
set got [run_bench garbled_l63 [stand_in $even] [list "{\$last}.l63" "{\$last}.l99"]]
test dac-fault-garbled {L63 read under a wrong name: code 63 and its figures left out} -body {
    list [printed $got $figures] [printed $got {v_code0 v_code31 v_code32 v_code33 v_code63}]
} -result {{r_path_ohm i_vg2_pa} {v_code0 v_code31 v_code32 v_code33}}

file delete -force $dir
finish
