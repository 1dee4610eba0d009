# ------------------------------------------------------------------------
# tests/lib_dac_hand.test
# Judging of the DAC step hand check on given run logs
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# The script judges a run log named as its argument without running
# signoff. The figures below are those of its own run at tt, 27 C, and
# each case edits one or more.
cd $root
set base [file join $root build dac_hand_test]
file delete -force $base
file mkdir $base

set figures {
    v_code0     1.187195532612e+00
    v_code31    1.199599860310e+00
    v_code32    1.199999999931e+00
    v_code33    1.200400139502e+00
    v_code63    1.212404327160e+00
    step_mv     4.001395960025e-01
}
# I_L times the unit, 260 Ohm/sq x 1.285/1.012 + 70 Ohm
set hand [expr {1e-3 * (260.0 * 1.285 / 1.012 + 70.0)}]

# ---- helpers ----------------------------------------------------------------

# a run log with FIGURES (name value ...), one line each, among the lines
# of a real log
proc dac_log {name figures} {
    set lines {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "No. of Data Rows : 1"}
    foreach {n v} $figures { lappend lines "$n = $v" }
    lappend lines "Note: Simulation executed from .control section "
    set path [file join $::base $name.log]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# 1 if the script passed, 0 if it failed with its FAIL line matching
# PATTERN, else its exit code and output
proc verdict {path {pattern *} {env {}}} {
    set saved {}
    foreach {key value} $env {
        if {[info exists ::env($key)]} { dict set saved $key $::env($key) }
        set ::env($key) $value
    }
    set rc [catch {exec tclsh [file join $::root tests dac_step_hand.tcl] $path 2>@1} out opts]
    foreach {key value} $env {
        if {[dict exists $saved $key]} { set ::env($key) [dict get $saved $key] } else { unset ::env($key) }
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    if {$rc == 0 && [regexp -line {^PASS dac_step_hand$} $out]} { return 1 }
    if {$rc == 1 && [string match "*FAIL dac_step_hand: $pattern" $out]} { return 0 }
    return "exit $rc: $out"
}

# FIGURES with the step from code 32 to 33 set to MID (mV)
proc with_mid {figures mid} {
    dict replace $figures v_code33 [expr {[dict get $figures v_code32] + 1e-3 * $mid}]
}

# ---- inputs -----------------------------------------------------------------

test dac-hand-good {the run's own figures pass} -body {
    verdict [dac_log good $figures]
} -result 1

test dac-hand-nofile {a missing log fails} -body {
    verdict [file join $base no_such.log] "cannot read*"
} -result 0

test dac-hand-missing {a log without v_code33 fails} -body {
    verdict [dac_log missing [dict remove $figures v_code33]] "no line \"v_code33 = value\"*"
} -result 0

test dac-hand-twice {a figure printed twice fails} -body {
    verdict [dac_log twice [concat $figures {step_mv 4.001395960025e-01}]] "*printed more than once*"
} -result 0

test dac-hand-garbled {a garbled number fails} -body {
    verdict [dac_log garbled [dict replace $figures step_mv 4.0013959x-01]] "*is not a number*"
} -result 0

test dac-hand-nan {nan fails} -body {
    verdict [dac_log nan [dict replace $figures v_code32 nan]] "*is not a number*"
} -result 0

test dac-hand-nokit {a kit without the resistor corner library fails} -body {
    verdict [dac_log nokit $figures] "cannot read *cornerRES.lib*" [list PDK_ROOT [file join $base nokit]]
} -result 0

test dac-hand-nosheet {a corner library without rsh_rppd in res_typ fails} -body {
    set models [file join $base nosheet ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    set f [open [file join $models cornerRES.lib] w]
    puts $f ".LIB res_typ\n  .param rsh_rsil = 7.0\n.ENDL res_typ\n.LIB res_wcs\n  .param rsh_rppd = 286.0\n.ENDL res_wcs"
    close $f
    verdict [dac_log nosheet $figures] "no rsh_rppd*" [list PDK_ROOT [file join $base nosheet]]
} -result 0

# ---- limits -----------------------------------------------------------------

# the mean step just inside and just past 2 % on both sides
foreach {case scale want} {in_high 1.0195 1 past_high 1.0205 0 in_low 0.9805 1 past_low 0.9795 0} {
    test dac-hand-step-$case "mean step at $scale of the hand value" -body {
        verdict [dac_log step_$case [dict replace $figures step_mv [expr {$hand * $scale}]]] "mean step*"
    } -result $want
}

foreach {case scale want} {in_high 1.0195 1 past_high 1.0205 0 in_low 0.9805 1 past_low 0.9795 0} {
    test dac-hand-mid-$case "step from code 32 to 33 at $scale of the hand value" -body {
        verdict [dac_log mid_$case [with_mid $figures [expr {$hand * $scale}]]] "step, code 32 to 33*"
    } -result $want
}

test dac-hand-doubled {a doubled step fails on both steps} -body {
    set doubled [with_mid [dict replace $figures step_mv [expr {2 * $hand}]] [expr {2 * $hand}]]
    verdict [dac_log doubled $doubled] "mean step*; step, code 32 to 33*"
} -result 0

test dac-hand-reversed {codes 32 and 33 in the wrong order fail} -body {
    verdict [dac_log reversed [with_mid $figures [expr {-$hand}]]] "step, code 32 to 33 -0.4*"
} -result 0

test dac-hand-centre {code 32 a step's 2 % off VG2C fails} -body {
    set off [dict replace $figures v_code32 [expr {1.2 + 2e-5 * $hand}]]
    verdict [dac_log centre [with_mid $off $hand]] "V(code 32) is*"
} -result 0

file delete -force $base
finish
