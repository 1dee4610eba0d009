#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/trim_step_hand.tcl
# Trim bench's gain step against the sizing package
# ------------------------------------------------------------------------

set name trim_step_hand
set out  build/signoff/trim_step_hand
set tol  0.10
set here [file dirname [file normalize [info script]]]
source [file join $here hand_setup.tcl]
if {[catch {source sizing/sizing.tcl} err]} { fail "cannot load the sizing package: $err" }

# ---- run --------------------------------------------------------------------

# one nominal run at tt, 27 C on the schematic, as the trim_corners row
file delete -force $out
set t0 [clock milliseconds]
puts [sim signoff/mirror.toml trim --schematic --corner tt --samples 0 --at temp=27 --out $out]
puts [format "signoff sim: %.1f s" [expr {([clock milliseconds] - $t0)/1000.0}]]

set dirs [glob -nocomplain -type d [file join $out spec trim tt_temp_27*]]
if {[llength $dirs] != 1} { fail "expected one run folder $out/spec/trim/tt_temp_27*, found [llength $dirs]" }
set table [file join [lindex $dirs 0] trim_codes.txt]

# ---- gains of the sweep -----------------------------------------------------

set lines [split [string trim [logtext $table]] \n]
if {[lindex $lines 0] ne "code gain vin vs"} { fail "$table has the header '[lindex $lines 0]'" }
if {[llength $lines] != 65} { fail "$table holds [expr {[llength $lines] - 1}] codes, not 64" }
foreach line [lrange $lines 1 end] {
    lassign $line k a
    if {![isnumber $k] || ![isnumber $a] || !($a > 0)} { fail "$table: '$line' is not a code and a gain" }
    set gain($k) $a
}
foreach k {0 32 33 63} {
    if {![info exists gain($k)]} { fail "$table has no code $k" }
}

# ---- step against exp(LSB / n UT) -------------------------------------------

# ln of the gain a code, one step at the mid code and the mean over the range
set hand [expr {log([sizing::trim::code_gain 33 tt 27] / [sizing::trim::code_gain 32 tt 27])}]
set mid  [expr {log($gain(33) / $gain(32))}]
set mean [expr {log($gain(63) / $gain(0)) / 63.0}]
foreach {what sim} [list "code 32 to 33" $mid "mean of codes 0 to 63" $mean] {
    set miss [expr {$sim / $hand - 1}]
    puts [format "trim_step_hand: %-22s step %.4f %% a code, sizing %.4f %% (miss %+.2f %%)" \
              $what [expr {100 * (exp($sim) - 1)}] [expr {100 * (exp($hand) - 1)}] [expr {100 * $miss}]]
    if {!(abs($miss) < $tol)} {
        fail [format "%s: ln step %.5g against %.5g from LSB / n UT (miss %+.1f %%, limit %.0f %%)" \
                  $what $sim $hand [expr {100 * $miss}] [expr {100 * $tol}]]
    }
}
puts "PASS $name"
exit 0
