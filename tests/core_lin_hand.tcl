#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/core_lin_hand.tcl
# core_lin err_pct recomputed by hand at gain 10
# ------------------------------------------------------------------------

set name core_lin_hand
set out  build/signoff/core_lin_hand
set gain 10.0
source [file join [file dirname [file normalize [info script]]] hand_setup.tcl]

# ---- run --------------------------------------------------------------------

set sum [sim signoff/mirror.toml core_lin --corner tt --at gain=$gain --at temp=27 --out $out]
puts $sum

# signoff's summary line: "core_lin tt gain=1.0 temp=27.0: ..., err_pct=X"
if {![regexp -line {^core_lin tt gain=[^ ]+ temp=[^ ]+:.*\merr_pct=([^ ,]+)} \
          $sum -> sum_err] || ![isnumber $sum_err]} {
    fail "no err_pct in the summary of signoff sim"
}

# ---- the run's log ----------------------------------------------------------

# ngspice prints 11 digits in the log, signoff's summary only 5
set logs [glob -nocomplain [file join $out spec core_lin tt_gain_*_temp_27*/run.log]]
if {[llength $logs] != 1} {
    fail "expected one run log under $out/spec/core_lin, found [llength $logs]"
}
set f [open [lindex $logs 0]]
set log [read $f]
close $f

set need {vg2 a_10n iin_1 io_1 iin_13 io_13 amax amin err_pct}
foreach n $need {
    set lines [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $log]
    if {[llength $lines] == 0} {
        fail "no line \"$n = value\" in [lindex $logs 0]"
    }
    if {[llength $lines] != 2} {
        fail "\"$n\" is printed more than once in [lindex $logs 0]"
    }
    set v [lindex $lines 1]
    if {![isnumber $v]} {
        fail "\"$n = $v\" is not a number"
    }
    set val($n) $v
}

# ---- hand calculation -------------------------------------------------------
set err $val(err_pct)
if {!($err > 0)} {
    fail "err_pct = $err is not positive"
}
foreach n {iin_1 iin_13 amax amin} {
    if {!($val($n) > 0)} { fail "$n = $val($n) is not positive" }
}
if {$val(amax) < $val(amin)} {
    fail "amax = $val(amax) is below amin = $val(amin)"
}
# err_pct = 100 (Amax - Amin)/(Amax + Amin), tight enough to fail a factor
# of 2 or a swap
set hand [expr {100.0*($val(amax) - $val(amin))/($val(amax) + $val(amin))}]
set rel  [expr {abs($err - $hand)/$err}]
if {!($rel < 1e-3)} {
    fail [format "err_pct = %.10g, by hand from amax and amin %.10g (relative miss %.3g, limit 1e-3)" \
              $err $hand $rel]
}

# the end points alone bound err_pct from below
set a1  [expr {$val(io_1)/$val(iin_1)}]
set a13 [expr {$val(io_13)/$val(iin_13)}]
set tol 1e-9
foreach {n a} [list A(1nA) $a1 A(100nA) $a13] {
    if {$a > $val(amax)*(1 + $tol) || $a < $val(amin)*(1 - $tol)} {
        fail [format "%s = %.10g lies outside \[amin, amax\] = \[%.10g, %.10g\]" \
                  $n $a $val(amin) $val(amax)]
    }
}
set hi [expr {max($a1, $a13)}]
set lo [expr {min($a1, $a13)}]
set two [expr {100.0*($hi - $lo)/($hi + $lo)}]
if {!($two <= $err*(1 + 1e-6))} {
    fail [format "the two end points alone give %.10g %%, more than err_pct = %.10g %%" $two $err]
}

if {!(abs($val(a_10n)/$gain - 1) < 5e-3)} {
    fail "A(10 nA) = $val(a_10n) is not within 0.5 % of the gain $gain"
}

# the summary rounds to 5 digits: it must agree with the log to 1e-4
if {!(abs($sum_err - $err) <= 1e-4*$err)} {
    fail "signoff's summary err_pct = $sum_err differs from the log's $err"
}

puts [format "core_lin_hand: err_pct %.6g %%, by hand %.6g %%, end points alone %.6g %%, A(10 nA) %.8g" \
          $err $hand $two $val(a_10n)]
puts "PASS $name"
exit 0
