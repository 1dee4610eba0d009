#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/ota_gain_hand.tcl
# ota_ol first-stage gain against gm times Rout
# ------------------------------------------------------------------------

set name  ota_gain_hand
set out   build/signoff/ota_gain_hand
set iin   1e-9
set gain  0.03
set temps {27 85}
set limit 0.10
set here [file dirname [file normalize [info script]]]
source [file join $here hand_setup.tcl]

# ---- run --------------------------------------------------------------------

# 85 C is run beside 27 C because there MP4's drain junction takes about
# a third of the conductance at G, so a hand value without it misses.
file delete -force $out
set t0 [clock milliseconds]
set sum [sim signoff/mirror.toml ota_ol --corner tt --at temp=[join $temps ,] --at iin=$iin \
             --at gain=$gain --at probe=1 --samples 0 --schematic --out $out]
puts $sum
puts [format "signoff sim: %.1f s" [expr {([clock milliseconds] - $t0)/1000.0}]]

# ---- hand value at each temperature -----------------------------------------

# G sees two cascodes in parallel, MP4 over the input device MP2 and MN4
# over the load MN2, each (gds_c + gds_b + gm_c + gmb_c)/(gds_c gds_b), and
# the drain junctions of MP4 and MN4. The pair's output current is gm of
# the input device times v(IN).
set names {a1_db gm_p1 gds_p2 gm_p4 gmb_p4 gds_p4 gm_n4 gmb_n4 gds_n4 gds_n2 gjd_p4 gjd_n4}
set bad {}
puts [format "%-6s %11s %11s %11s %9s %9s %8s" temp "R up" "R down" "G junct" "A1 (dB)" "gm R (dB)" miss]
foreach temp $temps {
    set logs [glob -nocomplain [file join $out spec ota_ol tt_*_temp_$temp* run.log]]
    if {[llength $logs] != 1} {
        fail "expected one run log at $temp C under $out/spec/ota_ol, found [llength $logs]"
    }
    set fig [logfigures [lindex $logs 0] $names]
    dict with fig {}
    foreach g {gm_p1 gds_p2 gm_p4 gds_p4 gm_n4 gds_n4 gds_n2} {
        if {!([set $g] > 0)} { fail "$g = [set $g] at $temp C is not positive" }
    }
    set r_up   [expr {($gds_p4 + $gds_p2 + $gm_p4 + $gmb_p4)/($gds_p4*$gds_p2)}]
    set r_down [expr {($gds_n4 + $gds_n2 + $gm_n4 + $gmb_n4)/($gds_n4*$gds_n2)}]
    set g_junc [expr {$gjd_p4 + $gjd_n4}]
    set a_hand [expr {$gm_p1/(1.0/$r_up + 1.0/$r_down + $g_junc)}]
    set a_sim  [expr {pow(10, $a1_db/20.0)}]
    set miss   [expr {$a_sim/$a_hand - 1}]
    puts [format "%-6s %11.4g %11.4g %11.4g %9.3f %9.3f %+7.2f%%" $temp $r_up $r_down \
              $g_junc $a1_db [expr {20*log10($a_hand)}] [expr {100*$miss}]]
    if {!(abs($miss) <= $limit)} {
        lappend bad [format "A1 %.5g at %s C against gm Rout %.5g, off by %+.1f %% (limit %.0f %%)" \
                         $a_sim $temp $a_hand [expr {100*$miss}] [expr {100*$limit}]]
    }
}

# ---- check ------------------------------------------------------------------

if {[llength $bad]} { fail [join $bad {; }] }
puts "PASS $name"
exit 0
