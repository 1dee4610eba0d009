#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/dac_step_hand.tcl
# DAC bench's step against the kit's unit resistance
# ------------------------------------------------------------------------

set name dac_step_hand
set out  build/signoff/dac_step_hand
set tol  0.02
set here [file dirname [file normalize [info script]]]
source [file join $here hand_setup.tcl]

# ---- the kit's unit ---------------------------------------------------------

set il     1e-6
set vg2c   1.2
set w      1.0
set l      1.285
set rz     35.0
set dw     0.012

# rsh_rppd of the typical section of the kit's resistor corner library
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib [file join $pdk ihp-sg13g2 libs.tech ngspice models cornerRES.lib]
if {![regexp {(?s)\.LIB res_typ\n(.*?)\.ENDL res_typ} [logtext $lib] -> section]
        || ![regexp {rsh_rppd\s*=\s*(\S+)} $section -> rsh] || ![isnumber $rsh]} {
    fail "no rsh_rppd in section res_typ of $lib"
}
set runit [expr {$rsh * $l / ($w + $dw) + 2 * $rz / $w}]
set hand  [expr {1e3 * $il * $runit}]

# ---- run --------------------------------------------------------------------

# A run log given as the argument is judged in place of a run.
set log [benchlog dac $out --schematic --corner tt --at temp=27]
set got [logfigures $log {step_mv v_code32 v_code33}]
set step [dict get $got step_mv]
set mid  [expr {1e3 * ([dict get $got v_code33] - [dict get $got v_code32])}]

puts [format "%-28s %12s %12s %9s" figure bench hand miss]
set bad {}
foreach {what sim} [list "mean step, codes 0 to 63" $step "step, code 32 to 33" $mid] {
    set miss [expr {$sim / $hand - 1}]
    puts [format "%-28s %12.6f %12.6f %+8.3f%%" "$what (mV)" $sim $hand [expr {100 * $miss}]]
    if {!(abs($miss) <= $tol)} {
        lappend bad [format "%s %.6g mV against I_L R_unit = %.6g mV (miss %+.2f %%, limit %.0f %%)" \
                         $what $sim $hand [expr {100 * $miss}] [expr {100 * $tol}]]
    }
}

# code 32 passes VG2C itself, within 1 % of a step
set centre [expr {1e6 * ([dict get $got v_code32] - $vg2c)}]
puts [format "%-28s %12.4g %12.4g" "V(code 32) - VG2C (uV)" $centre 0]
if {!(abs($centre) <= 10 * $hand)} {
    lappend bad [format "V(code 32) is %.4g uV from VG2C, more than 1 %% of a step" $centre]
}

if {[llength $bad]} { fail [join $bad {; }] }
puts [format "dac_step_hand: rsh_rppd %s Ohm/sq, unit %.4f Ohm" $rsh $runit]
puts "PASS $name"
exit 0
