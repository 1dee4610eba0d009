# ------------------------------------------------------------------------
# tests/lib_ota_ol.test
# ota_ol bench checks on a stand-in with knobs
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root study ota_study.tcl]

# The stand-in is mirror_core of tests/cases/ota_ol_core.sp with the real
# first stage of mirror_ota, edited by the test: a source of tb_vos in
# series with MP1's gate, the stage's output (MP4, MN4 and every unit of
# C_G) moved to G1 with tb_gshift
# from G1 down to G, and Mo replaced by a sink of tb_gmo (V(G) - tb_vg),
# at most tb_momax. Every figure of the point follows by hand.
set base [file join $root build ota_ol_test]
file delete -force $base
file mkdir $base
set core [file join $root tests cases ota_ol_core.sp]
set vc 1.2

proc near {got want tol} { expr {abs($got - $want) <= $tol*abs($want)} }

# ---- stand-in ---------------------------------------------------------------

proc edit {text from to} {
    set n [regsub -line -- $from $text $to text]
    if {$n != 1} { error "ota_ol test: '$from' is in the OTA netlist $n times, not once" }
    return $text
}

# every match, at least one
proc edit_all {text from to} {
    set n [regsub -all -line -- $from $text $to text]
    if {$n < 1} { error "ota_ol test: '$from' is not in the OTA netlist" }
    return $text
}

proc standin {} {
    set f [open [file join $::root build netlist mirror_ota.spice]]
    set text [read $f]
    close $f
    set text [edit $text {^(XMP1 A1) IN (TS .*)$} "\\1 INT \\2\nVtbos INT IN dc {tb_vos}"]
    set text [edit $text {^(XMP4) G (VBP A2 .*)$} "\\1 G1 \\2\nVtbg G1 G dc {tb_gshift}"]
    set text [edit $text {^(XMN4) G (VBN Y2 .*)$} {\1 G1 \2}]
    set text [edit_all $text {^(XCG\S*) G (VSS .*)$} {\1 G1 \2}]
    set text [edit $text {^XMO SO G VSS .*$} "BMO SO VSS I = min({tb_gmo}*(v(G) - {tb_vg}), {tb_momax})"]
    set path [file join $::base mirror_ota_tb.spice]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}
set ota [standin]

# stand-in values at Iin = 1 nA, gain 0.03: S at 0.961 V, K = 1.5
set defaults [dict create iin 1e-9 gain 0.03 \
    sc_vt 0.4 sc_nut 0.035 sc_i0 100e-9 sc_k 1.5 \
    tb_vos 0 tb_gshift 0 tb_vg 0.4 tb_gmo 1e-7 tb_momax 1]

# V(S), Mo's current and V(G) by hand for the parameters P, with the
# deck's ideal amplifier of gain 1e3 driving S from 0.7 V
proc hand {p} {
    dict with p {}
    set amp 1e3
    set vgs [expr {$sc_vt + $sc_nut*log($iin/$sc_i0)}]
    set vs  [expr {($::vc - $vgs + 0.7/$amp)/(1 + 1/$amp)}]
    set imo [expr {$iin*(1 + $gain + $sc_k)}]
    return [dict create vs $vs imo $imo vg [expr {$tb_vg + $imo/$tb_gmo}]]
}

# ota_ol in its own folder NAME with the defaults changed by PARAMS and
# the cells CELLS; its output under "log", the figures printed, and "rc"
# 1 where ngspice exited non-zero
proc bench_run {name {params {}} {cells ""}} {
    if {$cells eq ""} { set cells [list $::core $::ota] }
    set p [dict merge $::defaults $params]
    set folder [file join $::base $name]
    ota_study::prepare $folder tt 27 $p 0 $cells
    set deck [ota_study::compose [file join $::root benches ota_ol.sp] $folder]

    # The stand-in runs without the bench's 1e14 Ohm shunt, whose 12 fA at
    # 1.2 V would move K by 1.2e-5 at 1 nA, past the checks' 1e-5.
    set f [open $deck]
    set text [read $f]
    close $f
    if {![regsub -line {^\.options rshunt=\S+$} $text "" text]} { error "ota_ol.sp has no rshunt line" }
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set rc [catch {ota_study::run $deck $folder}]
    set f [open [file join $folder ngspice.out]]
    set out [read $f]
    close $f
    set got [dict create log $out rc $rc]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set got $key $value
    }
    return $got
}

# FIGURE of a clean run, else an error with the run's last lines
proc figure {got key} {
    if {[dict get $got rc] || [llength [sizing::char::errors [dict get $got log]]]
            || ![dict exists $got $key]} {
        set tail [lrange [split [dict get $got log] \n] end-12 end]
        error "no clean $key (rc [dict get $got rc]):\n[join $tail \n]"
    }
    return [dict get $got $key]
}

# a voided run: no a1_db, a non-zero exit, and an error line that matches
proc voided {got pattern} {
    list [dict exists $got a1_db] [dict get $got rc] \
        [regexp -line "^Error: .*$pattern" [dict get $got log]]
}

# whether the run's log holds an error line that matches
proc says {got pattern} {
    regexp -line "^Error: .*$pattern" [dict get $got log]
}

# ---- the point --------------------------------------------------------------

test ota-ol-point "V(S), K, Mo's current and V(G) against the stand-in's values" -body {
    set got [bench_run point]
    set h [hand $defaults]
    list [near [figure $got vs] [dict get $h vs] 1e-5] [near [figure $got k_keeper] 1.5 1e-5] \
        [near [figure $got imo] [dict get $h imo] 1e-5] [near [figure $got imo_got] [dict get $h imo] 1e-5] \
        [near [figure $got vg] [dict get $h vg] 1e-5]
} -result {1 1 1 1 1}

test ota-ol-gain "the gain point at 1 uA, gain 30: Mo sinks Iin (1 + gain + K)" -body {
    set p [dict create iin 1e-6 gain 30.0 tb_gmo 1e-4]
    set got [bench_run gain30 $p]
    set h [hand [dict merge $defaults $p]]
    list [near [figure $got imo] [dict get $h imo] 1e-5] [near [figure $got vg] [dict get $h vg] 1e-5] \
        [near [figure $got vs] [dict get $h vs] 1e-5]
} -result {1 1 1}

test ota-ol-figures "the first stage's gain is read, and the offset follows tb_vos" -body {
    set got [bench_run offset {tb_vos 3e-3}]
    set a1 [figure $got a1_db]
    list [expr {$a1 > 80 && $a1 < 100}] [expr {abs([figure $got vos_mv] + 3.0) < 0.05}] \
        [expr {[figure $got fu_hz] > 0}]
} -result {1 1 1}

test ota-ol-opvalues "every small-signal value for the hand check is printed, positive" -body {
    set got [bench_run point]
    set out {}
    foreach name {gm_p1 gm_p2 gds_p2 gm_p4 gmb_p4 gds_p4 gm_n4 gmb_n4 gds_n4 gds_n2 gjd_p4 gjd_n4} {
        lappend out [expr {[figure $got $name] > 0}]
    }
    lsort -unique $out
} -result 1

# ---- false solutions --------------------------------------------------------

test ota-ol-in "IN 9.9 mV below VC passes, 10.1 mV below or above voids" -body {
    set ok [bench_run in_ok {tb_vos 9.9e-3}]
    set low [bench_run in_low {tb_vos 10.1e-3}]
    set high [bench_run in_high {tb_vos -10.1e-3}]
    concat [expr {[figure $ok a1_db] > 0}] [voided $low "IN is .* from VC"] \
        [voided $high "IN is .* from VC"]
} -result {1 0 1 1 0 1 1}

test ota-ol-imo "Mo 1.1e-3 short of its current voids; 0.9e-3 short passes that check" -body {
    set imo [dict get [hand $defaults] imo]
    set past [bench_run imo_past [list tb_momax [expr {$imo*(1 - 1.1e-3)}]]]
    set inside [bench_run imo_inside [list tb_momax [expr {$imo*(1 - 0.9e-3)}]]]
    # the servo sits at its 50 mV limit in both, so IN voids the second
    list {*}[voided $past "Mo sinks"] [says $inside "Mo sinks"] [says $inside "IN is"]
} -result {0 1 1 0 1}

# G = tb_vg + Imo/tb_gmo, with the stage's own output kept at 0.45 V
proc g_at {name vg} {
    set imo [dict get [hand $::defaults] imo]
    set gmo [dict get $::defaults tb_gmo]
    bench_run $name [list tb_vg [expr {$vg - $imo/$gmo}] tb_gshift [expr {0.45 - $vg}]]
}

test ota-ol-g-low "G at 0.101 V passes, 0.099 V voids" -body {
    set ok [g_at g_low_ok 0.101]
    set off [g_at g_low_off 0.099]
    list [near [figure $ok vg] 0.101 1e-4] {*}[voided $off "G is at"]
} -result {1 0 1 1}

test ota-ol-g-high "G at 1.999 V passes, 2.001 V voids" -body {
    set ok [g_at g_high_ok 1.999]
    set off [g_at g_high_off 2.001]
    list [near [figure $ok vg] 1.999 1e-4] {*}[voided $off "G is at"]
} -result {1 0 1 1}

# V(S) = VC - sc_vt - sc_nut ln(Iin/sc_i0)
proc s_at {name vs} {
    set p $::defaults
    set vt [expr {$::vc - $vs - [dict get $p sc_nut]*log([dict get $p iin]/[dict get $p sc_i0])}]
    bench_run $name [list sc_vt $vt]
}

# The ideal amplifier leaves IN (0.7 V - V(S))/1e3 off VC, 0.7 mV at S = 0,
# and S follows IN, so V(S) is read to 1 mV here.
test ota-ol-s-low "V(S) 5 mV above VSS passes, 5 mV below voids" -body {
    set ok [s_at s_low_ok 0.005]
    set off [s_at s_low_off -0.005]
    list [expr {abs([figure $ok vs] - 0.005) < 1e-3}] {*}[voided $off "does not hold mirror_core"]
} -result {1 0 1 1}

test ota-ol-s-high "V(S) 5 mV below VC passes, 5 mV above voids" -body {
    set ok [s_at s_high_ok 1.195]
    set off [s_at s_high_off 1.205]
    list [near [figure $ok vs] 1.195 1e-3] {*}[voided $off "does not hold mirror_core"]
} -result {1 0 1 1}

test ota-ol-keeper "a keeper that sources current passes, one that sinks voids" -body {
    set ok [bench_run keeper_ok {sc_k 1e-3}]
    set off [bench_run keeper_off {sc_k -1e-3}]
    list [near [figure $ok k_keeper] 1e-3 1e-3] {*}[voided $off "does not hold mirror_core"]
} -result {1 0 1 1}

# ---- inputs -----------------------------------------------------------------

test ota-ol-inputs "a gain or Iin of 0 or below voids the run" -body {
    concat [voided [bench_run gain_neg {gain -1}] "needs iin and gain"] \
        [voided [bench_run iin_zero {iin 0}] "needs iin and gain"]
} -result {0 1 1 0 1 1}

test ota-ol-missing "a run without iin fails" -body {
    set folder [file join $base no_iin]
    ota_study::prepare $folder tt 27 [dict remove $defaults iin] 0 [list $core $ota]
    set deck [ota_study::compose [file join $root benches ota_ol.sp] $folder]
    set rc [catch {ota_study::run $deck $folder}]
    set f [open [file join $folder ngspice.out]]
    set out [read $f]
    close $f
    list $rc [expr {[llength [sizing::char::errors $out]] > 0}] [regexp -line {^a1_db = } $out]
} -result {1 1 0}

test ota-ol-garbled "a garbled gain fails" -body {
    set got [bench_run garbled {gain abc}]
    list [dict exists $got a1_db] [expr {[dict get $got rc] || [llength [sizing::char::errors [dict get $got log]]] > 0}]
} -result {0 1}

test ota-ol-no-cell "a run without mirror_ota fails" -body {
    set got [bench_run no_ota {} [list $core]]
    list [dict exists $got a1_db] [expr {[dict get $got rc] || [llength [sizing::char::errors [dict get $got log]]] > 0}]
} -result {0 1}

test ota-ol-edits "an OTA netlist without the stand-in's lines is refused" -body {
    edit "XMP2 A2 VC TS VDD sg13_hv_pmos\n" {^XMO SO G VSS .*$} x
} -returnCodes error -result {ota_ol test: '^XMO SO G VSS .*$' is in the OTA netlist 0 times, not once}

file delete -force $base
finish
