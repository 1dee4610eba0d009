#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/iq_hand.tcl
# mirror's quiescent current against its branch currents
# ------------------------------------------------------------------------

set name  iq_hand
set out   build/signoff/iq_hand
set ibias 1e-6
set here [file dirname [file normalize [info script]]]
source [file join $here hand_setup.tcl]
if {[catch {source sizing/sizing.tcl} err]} { fail "cannot load the sizing package: $err" }

# ---- run --------------------------------------------------------------------

# A run log given as the argument is judged in place of a run.
set log [benchlog iq $out --schematic --corner tt --at temp=27]

# unity gain at 1 nA and 1 uA, then 10 nA at gains 0.03 and 30
set iq [logvector $log iq_all]
if {[llength $iq] != 4} { fail "iq_all in $log holds [llength $iq] values, not 4" }
lassign $iq iq_1n iq_1u

# ---- hand values ------------------------------------------------------------

# The keeper's ratio is the characterisation's, with S one VGS of M1
# below VC at each current.
proc keeper {iin} {
    set vs [expr {1.2 - [sizing::vgs tt 27 -vs 0.7 -density [expr {$iin/400.0}]]}]
    set vs [expr {min(0.9, max(0.5, $vs))}]
    sizing::kdd tt 27 -vs $vs
}
if {[catch {
    set k_1n [keeper 1e-9]
    set k_1u [keeper 1e-6]
} err]} {
    fail "sizing package: $err"
}

# IBIAS enters MB0 from VDD. MB1 takes 1/20 of it through the p diode MB2,
# whose copies MT (2/25) and MB3 (1/25) feed the tail and the cascode
# bias. MLM and MLP, each 1:1 with IBIAS, draw through the p diode MLD and
# the ladder, and the keeper MK draws K Iin. Iin, Io and Mo's current come
# from their own sources, and the selector and clamp draw leakage only.
set ota   [expr {$ibias/20.0*(1.0 + 2.0/25 + 1.0/25)}]
set hand  [expr {$ibias + $ota + 2*$ibias + $k_1n*1e-9}]
set rise  [expr {$iq_1u - $iq_1n}]
set rise_hand [expr {$k_1u*1e-6 - $k_1n*1e-9}]

puts [format "%-26s %12s" branch "current (A)"]
puts [format "%-26s %12.5g" "IBIAS" $ibias]
puts [format "%-26s %12.5g" "OTA divider, tail, bias" $ota]
puts [format "%-26s %12.5g" "ladder copies" [expr {2*$ibias}]]
puts [format "%-26s %12.5g" "keeper, K = [format %.4f $k_1n]" [expr {$k_1n*1e-9}]]
puts [format "%-26s %12.5g" "sum" $hand]
puts [format "%-26s %12.5g" "iq at 1 nA, unity gain" $iq_1n]

# ---- checks -----------------------------------------------------------------

# Half the OTA's share (28 nA) is the least miss that must show, so the
# sum holds within 14 nA. The keeper is 1.5 nA of it at 1 nA, and it is
# checked by the rise to 1 uA, where it carries about 1.5 uA.
set bad {}
set miss [expr {$iq_1n - $hand}]
puts [format "sum: bench %.3f nA, hand %.3f nA, miss %+.3f nA (limit 14 nA)" \
          [expr {$iq_1n*1e9}] [expr {$hand*1e9}] [expr {$miss*1e9}]]
if {!(abs($miss) <= 14e-9)} {
    lappend bad [format "iq at 1 nA %.5g A against the branch sum %.5g A (limit 14 nA)" $iq_1n $hand]
}
set krel [expr {$rise/$rise_hand - 1}]
puts [format "rise to 1 uA: bench %.3f nA, keeper %.3f nA (K = %.4f), miss %+.3f %% (limit 10 %%)" \
          [expr {$rise*1e9}] [expr {$rise_hand*1e9}] $k_1u [expr {100*$krel}]]
if {!(abs($krel) <= 0.10)} {
    lappend bad [format "rise from 1 nA to 1 uA %.5g A against the keeper's %.5g A (limit 10 %%)" $rise $rise_hand]
}
if {[llength $bad]} { fail [join $bad {; }] }
puts "PASS $name"
exit 0
