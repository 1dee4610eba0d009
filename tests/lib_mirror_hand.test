# ------------------------------------------------------------------------
# tests/lib_mirror_hand.test
# Judging of the mirror's iq and loop hand checks on given run logs
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# The scripts judge a run log named as their argument without running
# signoff. The figures below are those of the scripts' own runs at tt,
# 27 C (mirror datasheet, sections 4.1 and 4.2), and each case edits one.
cd $root
set base [file join $root build mirror_hand_test]
file delete -force $base
file mkdir $base

set loop_figures {
    gain_set      9.9999787078e-02
    t0_db         9.3478404137e+01
    fu_hz         6.6113074361e+02
    pm_deg        6.8908223393e+01
    f135_hz       1.6119953362e+03
    op_m1_id      9.9986144335e-10
    op_m1_gm      3.1010373623e-08
    op_m1_gmb     7.6031393058e-09
    op_m1_gds     2.1395598856e-10
    op_m1_cgg     3.1897499775e-13
    op_m1_cgsol   1.1363061866e-13
    op_m1_cjd     5.5505497560e-14
    op_m1_cjs     6.2183017941e-14
    op_m2_id      9.9856393168e-11
    op_m2_gm      3.0831961736e-09
    op_m2_gmb     7.7318532916e-10
    op_m2_gds     2.1326088851e-11
    op_m2_cgs     1.9518881652e-15
    op_m2_cgsol   1.1310790408e-13
    op_m2_cjs     6.2183017941e-14
    op_mk_id      1.5569354502e-09
    op_mk_gm      4.8404962204e-08
    op_mk_gmb     1.1670551162e-08
    op_mk_gds     3.3771052271e-10
    op_mk_cgs     1.0599948640e-15
    op_mk_cgsol   1.1363060942e-13
    op_mk_cjs     6.2183017947e-14
    op_md_cgs     1.7666759737e-17
    op_md_cgd     1.7666759737e-17
    op_md_cgsol   4.1251076788e-14
    op_md_cgdol   4.1251076788e-14
    op_md_cjs     2.6442636185e-14
    op_md_cjd     2.3826921170e-14
    op_mp1_gm     3.0492462197e-08
    op_mp1_cgg    1.1974425122e-13
    op_mp1_cgsol  3.4205131649e-15
    op_mp1_cgdol  3.4189039142e-15
    op_mp2_gds    2.5390869374e-11
    op_mp4_gm     3.0737481749e-08
    op_mp4_gmb    1.0483381940e-08
    op_mp4_gds    1.1364077231e-11
    op_mp4_cjd    2.1198473367e-15
    op_mp4_cgdol  1.7014407720e-15
    op_mn2_gds    5.5605995863e-10
    op_mn4_gm     3.0833695785e-08
    op_mn4_gmb    1.0428827808e-08
    op_mn4_gds    6.9513331194e-11
    op_mn4_cjd    2.9873266586e-15
    op_mn4_cgdol  3.9370986913e-15
    op_mo_id      2.6562238759e-09
    op_mo_gm      7.4858559209e-08
    op_mo_gds     6.5274909952e-11
    op_mo_cgg     1.7924359596e-14
    op_mo_cgsol   1.6009140825e-15
    op_mo_cgdol   1.5306013735e-15
    op_mo_cjd     1.1286199603e-15
    op_cg         1.0000896000e-11
    op_mcl_cgs    1.8596734607e-18
    op_mcl_cgsol  1.7510127361e-16
    op_mcl_cjs    2.4853249412e-16
}
set iq_values {3.050886074852e-06 4.582281020044e-06 3.054343876024e-06 3.073916193928e-06}

# ---- helpers ----------------------------------------------------------------

# a loop run log with FIGURES (name value ...), one line each, as ngspice
# prints them, among the lines of a real log
proc loop_log {name figures} {
    set lines {"loop: gain 0.1" "loop_probe: return ratio at 651 points"}
    foreach {n v} $figures { lappend lines "$n = $v" }
    lappend lines "Note: Simulation executed from .control section"
    write_log $name [join $lines \n]
}

# an iq run log with the table of VALUES, and iq_ua
proc iq_log {name values} {
    set lines {"Index   iq_all          "}
    lappend lines [string repeat - 80]
    set i 0
    foreach v $values { lappend lines "$i\t$v\t"; incr i }
    lappend lines "iq_ua = 4.582281020044e+00"
    write_log $name [join $lines \n]
}

proc write_log {name text} {
    set path [file join $::base $name.log]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

# exit code and output of the hand script SCRIPT on the log PATH
proc judge {script path} {
    set rc [catch {exec tclsh [file join $::root tests $script.tcl] $path 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $rc $out
}

# 1 if the script passed, 0 if it failed with its FAIL line matching
# PATTERN, else the output
proc verdict {script path {pattern *}} {
    lassign [judge $script $path] rc out
    if {$rc == 0 && [regexp -line "^PASS $script\$" $out]} { return 1 }
    if {$rc == 1 && [string match "*FAIL $script: $pattern" $out]} { return 0 }
    return "exit $rc: $out"
}

# a figure of the table row WHAT of the script's output, column COL
# (1 bench, 2 hand)
proc column {out what col} {
    foreach line [split $out \n] {
        if {[string match "$what *" $line]} {
            return [lindex [string range $line [string length $what] end] [expr {$col - 1}]]
        }
    }
    error "no row '$what' in:\n$out"
}

# ---- loop: inputs -----------------------------------------------------------

set good [loop_log loop_good $loop_figures]
lassign [judge mirror_loop_hand $good] rc out
set t0_hand   [column $out T0 2]
set fu_hand   [column $out "fu (Hz)" 2]
set f135_hand [column $out "f135 (Hz)" 2]
set pm_hand   [column $out "PM (deg)" 2]

test mirror-loop-hand-good {loop hand check: the run's figures pass} -body {
    verdict mirror_loop_hand $good
} -result 1

test mirror-loop-hand-no-log {loop hand check: a missing run log fails} -body {
    verdict mirror_loop_hand [file join $base no_such.log] "cannot read*"
} -result 0

test mirror-loop-hand-missing {loop hand check: a figure not printed fails} -body {
    verdict mirror_loop_hand [loop_log loop_missing [dict remove $loop_figures f135_hz]] \
        "no line \"f135_hz = value\"*"
} -result 0

test mirror-loop-hand-twice {loop hand check: a figure printed twice fails} -body {
    verdict mirror_loop_hand [loop_log loop_twice [concat $loop_figures {fu_hz 661.1}]] \
        "\"fu_hz\" is printed more than once*"
} -result 0

test mirror-loop-hand-garbled {loop hand check: a garbled figure fails} -body {
    verdict mirror_loop_hand [loop_log loop_garbled [dict replace $loop_figures op_mp1_gm 3.049e-08x]] \
        "*is not a number*"
} -result 0

test mirror-loop-hand-nan {loop hand check: a figure of nan fails} -body {
    verdict mirror_loop_hand [loop_log loop_nan [dict replace $loop_figures op_cg nan]] "*is not a number*"
} -result 0

test mirror-loop-hand-zero {loop hand check: Mo without gm fails} -body {
    verdict mirror_loop_hand [loop_log loop_zero [dict replace $loop_figures op_mo_gm 0.0]] "gmo = 0.0*"
} -result 0

test mirror-loop-hand-point {loop hand check: a run at another gain fails} -body {
    verdict mirror_loop_hand [loop_log loop_point [dict replace $loop_figures gain_set 0.2]] "Io/Iin*"
} -result 0

# ---- loop: limits -----------------------------------------------------------

# each figure just inside and just past its limit, both ways
foreach {figure hand label} [list fu_hz $fu_hand "fu (Hz)" f135_hz $f135_hand "f135 (Hz)"] {
    foreach {scale result} {1.098 1 0.902 1 1.102 0 0.898 0} {
        test mirror-loop-hand-$figure-$scale "loop hand check: $figure at $scale times the hand value" -body {
            verdict mirror_loop_hand [loop_log loop_${figure}_$scale \
                [dict replace $loop_figures $figure [expr {$hand*$scale}]]] "$label *"
        } -result $result
    }
}
foreach {scale result} {1.098 1 0.902 1 1.102 0 0.898 0} {
    test mirror-loop-hand-t0-$scale "loop hand check: T0 at $scale times the hand value" -body {
        verdict mirror_loop_hand [loop_log loop_t0_$scale \
            [dict replace $loop_figures t0_db [expr {20*log10($t0_hand*$scale)}]]] "T0 *"
    } -result $result
}
foreach {delta result} {4.98 1 -4.98 1 5.02 0 -5.02 0} {
    test mirror-loop-hand-pm-$delta "loop hand check: PM $delta degrees off the hand value" -body {
        verdict mirror_loop_hand [loop_log loop_pm_$delta \
            [dict replace $loop_figures pm_deg [expr {$pm_hand + $delta}]]] "PM *"
    } -result $result
}

# A bench whose IN node lost its 1 pF reads f135 near 2.9 kHz, as the
# arithmetic does with C_IN halved.
test mirror-loop-hand-cin {loop hand check: f135 of half the C_IN fails} -body {
    verdict mirror_loop_hand [loop_log loop_cin [dict replace $loop_figures f135_hz 2900]] "f135*"
} -result 0

# ---- iq: inputs -------------------------------------------------------------

lassign [judge iq_hand [iq_log iq_good $iq_values]] rc out
regexp {hand ([0-9.]+) nA} $out -> sum_hand
regexp {keeper ([0-9.]+) nA} $out -> rise_hand
set sum_hand  [expr {$sum_hand*1e-9}]
set rise_hand [expr {$rise_hand*1e-9}]

test iq-hand-good {iq hand check: the run's figures pass} -body {
    verdict iq_hand [file join $base iq_good.log]
} -result 1

test iq-hand-no-log {iq hand check: a missing run log fails} -body {
    verdict iq_hand [file join $base no_such.log] "cannot read*"
} -result 0

test iq-hand-missing {iq hand check: no iq_all table fails} -body {
    verdict iq_hand [write_log iq_missing "iq_ua = 4.58\n"] "no vector iq_all*"
} -result 0

test iq-hand-twice {iq hand check: the table printed twice fails} -body {
    set one [iq_log iq_one $iq_values]
    set f [open $one]
    set text [read $f]
    close $f
    verdict iq_hand [write_log iq_twice "$text$text"] "*printed more than once*"
} -result 0

test iq-hand-garbled {iq hand check: a garbled row fails} -body {
    verdict iq_hand [iq_log iq_garbled [lreplace $iq_values 0 0 3.05e-06x]] "*is not a number*"
} -result 0

test iq-hand-inf {iq hand check: a row of inf fails} -body {
    verdict iq_hand [iq_log iq_inf [lreplace $iq_values 0 0 inf]] "*is not a number*"
} -result 0

test iq-hand-short {iq hand check: a table of three values fails} -body {
    verdict iq_hand [iq_log iq_short [lrange $iq_values 0 2]] "*holds 3 values, not 4*"
} -result 0

# ---- iq: limits -------------------------------------------------------------

# the sum 14 nA off, both ways, with the rise to 1 uA kept
foreach {delta result} {13.9 1 -13.9 1 14.1 0 -14.1 0} {
    test iq-hand-sum-$delta "iq hand check: iq at 1 nA $delta nA off the branch sum" -body {
        set i1 [expr {$sum_hand + $delta*1e-9}]
        set i2 [expr {$i1 + [lindex $iq_values 1] - [lindex $iq_values 0]}]
        verdict iq_hand [iq_log iq_sum_$delta [lreplace $iq_values 0 1 $i1 $i2]] "iq at 1 nA *"
    } -result $result
}

# the rise to 1 uA 10 % off the keeper's, both ways
foreach {scale result} {1.098 1 0.902 1 1.102 0 0.898 0} {
    test iq-hand-rise-$scale "iq hand check: the rise to 1 uA at $scale times the keeper's" -body {
        set i2 [expr {[lindex $iq_values 0] + $rise_hand*$scale}]
        verdict iq_hand [iq_log iq_rise_$scale [lreplace $iq_values 1 1 $i2]] "rise from *"
    } -result $result
}

# a missing ladder copy and the OTA's share doubled
test iq-hand-no-copy {iq hand check: a ladder copy missing fails} -body {
    verdict iq_hand [iq_log iq_no_copy [list 2.050886e-06 3.582281e-06 2.054e-06 2.074e-06]] "iq at 1 nA*"
} -result 0

test iq-hand-ota-doubled {iq hand check: the OTA's share doubled fails} -body {
    verdict iq_hand [iq_log iq_ota [list 3.110886e-06 4.642281e-06 3.114e-06 3.134e-06]] "iq at 1 nA*"
} -result 0

finish
