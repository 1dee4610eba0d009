#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/char_hand.tcl
# char_hv_nmos figures recomputed by hand at tt 27 C
# ------------------------------------------------------------------------

set name char_hand
set out  build/char_hand
set kit  ihp-sg13g2
source [file join [file dirname [file normalize [info script]]] hand_setup.tcl]

# ---- run folders ------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set ::env(PDK) $kit
set kitdir [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
foreach need {.spiceinit models/cornerMOShv.lib} {
    if {![file isfile [file join $kitdir $need]]} {
        fail "the kit has no [file join $kitdir $need]"
    }
}
set root [pwd]
set deck [file join $root benches char_hv_nmos.sp]
if {![file isfile $deck]} {
    fail "no deck at $deck (run from the project's root)"
}

# folder with the kit's start-up file and the tt, 27 C header
proc folder {dir} {
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::kitdir .spiceinit] [file join $dir .spiceinit]
    set fh [open [file join $dir char_header.sp] w]
    puts $fh ".lib [file join $::kitdir models cornerMOShv.lib] mos_tt"
    puts $fh ".temp 27"
    close $fh
}

# output of ngspice on DECK in DIR, or a FAIL
proc ngspice {dir deck} {
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck 2> ngspice.err > ngspice.out} message]
    cd $here
    if {$code} {
        fail "ngspice on [file tail $deck] failed in $dir: $message"
    }
    set fh [open [file join $dir ngspice.out]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|char error:|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice on [file tail $deck] reports: [string trim $line]"
        }
    }
    return $text
}

# every name of NAMES as "name = number", printed once
proc values {text names where} {
    foreach n $names {
        set lines [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $text]
        if {[llength $lines] != 2} {
            fail "\"$n = value\" is printed [expr {[llength $lines]/2}] times in $where, not once"
        }
        set v [lindex $lines 1]
        if {![isnumber $v]} {
            fail "\"$n = $v\" in $where is not a number"
        }
        set val($n) $v
    }
    return [array get val]
}

# ---- the deck at tt 27 C ----------------------------------------------------

set dir [file join $root $out deck]
folder $dir
set text [ngspice $dir $deck]
set t l1000_vs700
array set v [values $text [list temp_c ut n_${t}_d11 vgs_${t}_d11 issq_$t leak_$t c11_$t c12_$t \
    hand_wl hand_vgs1 hand_vgs2 hand_id1 hand_id2 hand_n hand_gmax hand_issq \
    hand_hvgs0 hand_hvgs1 hand_hvgs2 hand_hvgs3 hand_hid0 hand_hid1 hand_hid2 hand_hid3 \
    hand_vin] "the deck's output"]

# ---- UT and n ---------------------------------------------------------------

set ut [expr {1.380649e-23*(27 + 273.15)/1.602176634e-19}]
if {!(abs($v(ut)/$ut - 1) < 1e-6)} {
    fail "the deck's UT = $v(ut) V, by hand $ut V"
}

# two sweep points around 1e-11 A per square, 1 mV apart
set wl [expr {10.0/1.0}]
if {$v(hand_wl) != $wl} {
    fail "the deck's W/L = $v(hand_wl), not $wl"
}
set target [expr {1e-11*$wl}]
if {!($v(hand_id1) < $target && $target <= $v(hand_id2))} {
    fail "the printed currents $v(hand_id1), $v(hand_id2) A do not bracket $target A"
}
set dvgs [expr {$v(hand_vgs2) - $v(hand_vgs1)}]
if {!(abs($dvgs - 1e-3) < 1e-9)} {
    fail "the printed points are $dvgs V apart, not 1 mV"
}
set n_hand [expr {($dvgs/$ut)/log($v(hand_id2)/$v(hand_id1))}]
set n_deck $v(n_${t}_d11)
if {$v(hand_n) != $n_deck} {
    fail "the deck's n at the hand point ($v(hand_n)) is not its printed n_${t}_d11 ($n_deck)"
}
if {!(abs($n_deck/$n_hand - 1) < 0.01)} {
    fail [format "n = %.6f, by hand %.6f (limit 1 %%)" $n_deck $n_hand]
}

# n, not kappa = 1/n, so above 1 and with n UT gm/ID near 1 on the plateau
if {!($n_deck > 1.0 && $n_deck < 2.0)} {
    fail "n = $n_deck lies outside (1, 2): kappa in its place?"
}
set plateau [expr {$n_hand*$ut*$v(hand_gmax)}]
if {!(abs($plateau - 1) < 0.03)} {
    fail [format "n UT gm/ID on the plateau = %.4f, not within 3 %% of 1" $plateau]
}

# VGS at 1e-11 A per square, interpolated in ln I
set vgs_hand [expr {$v(hand_vgs1) + $dvgs*log($target/$v(hand_id1))/log($v(hand_id2)/$v(hand_id1))}]
if {!(abs($v(vgs_${t}_d11) - $vgs_hand) < 1e-4)} {
    fail [format "VGS(1e-11 A/sq) = %.6f V, by hand %.6f V (limit 0.1 mV)" $v(vgs_${t}_d11) $vgs_hand]
}

# ---- IS from the half-gm/ID point -------------------------------------------

foreach k {0 1 2 3} {
    set lv($k) [expr {log($v(hand_hid$k))}]
    set gv($k) $v(hand_hvgs$k)
}
set g1 [expr {($lv(2) - $lv(0))/($gv(2) - $gv(0))}]
set g2 [expr {($lv(3) - $lv(1))/($gv(3) - $gv(1))}]
set half [expr {$v(hand_gmax)/2}]
if {!($g1 > $half && $half >= $g2)} {
    fail [format "gm/ID at the printed points (%.4f, %.4f /V) does not bracket half the plateau (%.4f /V)" \
              $g1 $g2 $half]
}
set f [expr {($g1 - $half)/($g1 - $g2)}]
set ihalf [expr {exp($lv(1) + $f*($lv(2) - $lv(1)))}]
set issq_hand [expr {$ihalf/8/$wl}]
if {!(abs($v(issq_$t)/$issq_hand - 1) < 0.01)} {
    fail [format "is_sq = %.6g A, by hand %.6g A (limit 1 %%)" $v(issq_$t) $issq_hand]
}

# ---- capacitances and floor by a second simulation --------------------------

# Ramps of 1 mV in 10 ns run on IN of diode A with its S held and on S of
# diode B with its IN held. The step in i_IN over the ramp is C dV/dt.
set dir2 [file join $root $out ramp]
folder $dir2
set vin $v(hand_vin)
set fh [open [file join $dir2 ramp.sp] w]
puts $fh "char_hand: capacitances by ramps, leakage floor by op
.include char_header.sp
.options reltol=1e-7 abstol=1e-16 vntol=1e-9 method=gear
Vina ina 0 pwl(0 $vin 10n $vin 20n [expr {$vin + 1e-3}] 30n [expr {$vin + 1e-3}])
Vsa  sa  0 dc 0.7
Xa   ina ina sa 0 sg13_hv_nmos w=400u l=1u ng=40
Vinb inb 0 dc $vin
Vsb  sb  0 pwl(0 0.7 10n 0.7 20n 0.701 30n 0.701)
Xb   inb inb sb 0 sg13_hv_nmos w=400u l=1u ng=40
Vsl  sl 0 dc 0.7
Vdl  dl 0 dc 1.2
Vml  sl sm 0
Vmd  dl dm 0
Xl   dm sl sm 0 sg13_hv_nmos w=10u l=1u ng=1
.control
set numdgt=10
op
let ids = abs(i(vml))
let idd = abs(i(vmd))
let ia_dc = -i(vina)
print ids idd ia_dc
tran 10p 30n 0 10p
meas tran ia0 find i(vina) at=9n
meas tran ia1 find i(vina) at=15n
meas tran ib0 find i(vinb) at=9n
meas tran ib1 find i(vinb) at=15n
print ia0 ia1 ib0 ib1
.endc
.end"
close $fh
set text2 [ngspice $dir2 [file join $dir2 ramp.sp]]
array set r [values $text2 {ids idd ia_dc ia0 ia1 ib0 ib1} "the ramp run"]

set ibias [expr {2.5e-11*400/1.0}]
if {!(abs($r(ia_dc)/$ibias - 1) < 1e-3)} {
    fail "the diode at the deck's V(IN) = $vin V carries $r(ia_dc) A, not $ibias A"
}
set slope 1e5
set c11_ramp [expr {-($r(ia1) - $r(ia0))/$slope/400}]
set c12_ramp [expr {($r(ib1) - $r(ib0))/$slope/400}]
if {!($v(c11_$t) > 0 && $v(c12_$t) > 0 && $v(c12_$t) < $v(c11_$t))} {
    fail "c11 = $v(c11_$t), c12 = $v(c12_$t) F/um: both must be positive and c12 below c11"
}
foreach c {c11 c12} {
    set ramp [set ${c}_ramp]
    if {!(abs($v(${c}_$t)/$ramp - 1) < 0.02)} {
        fail [format "%s = %.5g F/um by AC, %.5g F/um by the ramp (limit 2 %%)" $c $v(${c}_$t) $ramp]
    }
}
set leak_op [expr {max($r(ids), $r(idd))/$wl}]
if {!(abs($v(leak_$t)/$leak_op - 1) < 1e-3)} {
    fail [format "leak_sq = %.5g A, by op %.5g A (limit 0.1 %%)" $v(leak_$t) $leak_op]
}

# ---- the method on a known curve --------------------------------------------

# The three I-V devices become sources of I = IS ln^2(1 + exp((VGS - VT)/(2 n UT)))
# plus a constant leakage, whose n, VGS and half-gm/ID point are known.
set ekv_n    1.3
set ekv_vt   0.6
set ekv_is   1e-7
set ekv_leak 1e-14
set fh [open $deck]
set decktext [read $fh]
close $fh
set swapped 0
foreach l {450 1000 2000} um {0.45 1 2} {
    set wlx [expr {10.0/$um}]
    set pattern "Xiv$l +d$l +g s$l +0 sg13_hv_nmos \[^\n\]*"
    set source "Biv$l d$l s$l I = [expr {$ekv_is*$wlx}]*ln(1 + exp((v(g) - v(s$l) - $ekv_vt)/(2*$ekv_n*8.617333262e-5*(temper + 273.15))))^2 + $ekv_leak"
    incr swapped [regsub -line $pattern $decktext $source decktext]
}
if {$swapped != 3} {
    fail "the deck's three I-V devices were not found to swap ($swapped)"
}
set dir3 [file join $root $out known]
folder $dir3
set fh [open [file join $dir3 known.sp] w]
puts -nonewline $fh $decktext
close $fh
set text3 [ngspice $dir3 [file join $dir3 known.sp]]
array set known [values $text3 [list n_${t}_d11 vgs_${t}_d11 issq_$t leak_$t] "the known-curve run"]

proc ekv_i {vg} {
    set x [expr {($vg - $::ekv_vt)/(2*$::ekv_n*$::ut)}]
    expr {$::ekv_is*$::wl*log(1 + exp($x))**2 + $::ekv_leak}
}
proc ekv_g {vg} {
    set x [expr {($vg - $::ekv_vt)/(2*$::ekv_n*$::ut)}]
    set lx [expr {log(1 + exp($x))}]
    expr {$::ekv_is*$::wl*$lx/(1 + exp(-$x))/($::ekv_n*$::ut)/[ekv_i $vg]}
}

# VGS at the target current by bisection
set lo 0.0
set hi 1.8
for {set i 0} {$i < 60} {incr i} {
    set mid [expr {($lo + $hi)/2}]
    if {[ekv_i $mid] < $target} { set lo $mid } else { set hi $mid }
}
set vk $lo
set nk [expr {1/($ut*[ekv_g $vk])}]

# largest gm/ID above 100 times the floor, on a 0.1 mV scan, then the
# half point above it by bisection
set gmax 0
set vmax 0
for {set i 0} {$i <= 18000} {incr i} {
    set vg [expr {$i*1e-4}]
    if {[ekv_i $vg] <= 100*$ekv_leak} continue
    set g [ekv_g $vg]
    if {$g > $gmax} { set gmax $g; set vmax $vg }
}
set lo $vmax
set hi 1.8
for {set i 0} {$i < 60} {incr i} {
    set mid [expr {($lo + $hi)/2}]
    if {[ekv_g $mid] > $gmax/2} { set lo $mid } else { set hi $mid }
}
set issq_k [expr {[ekv_i $lo]/8/$wl}]

if {!(abs($known(n_${t}_d11)/$nk - 1) < 2e-3)} {
    fail [format "known curve: n = %.6f, by hand %.6f (limit 0.2 %%)" $known(n_${t}_d11) $nk]
}
if {!(abs($known(vgs_${t}_d11) - $vk) < 1e-4)} {
    fail [format "known curve: VGS = %.6f V, by hand %.6f V (limit 0.1 mV)" $known(vgs_${t}_d11) $vk]
}
if {!(abs($known(issq_$t)/$issq_k - 1) < 5e-3)} {
    fail [format "known curve: is_sq = %.6g A, by hand %.6g A (limit 0.5 %%)" $known(issq_$t) $issq_k]
}
set leak_k [expr {[ekv_i 0.0]/$wl}]
if {!(abs($known(leak_$t)/$leak_k - 1) < 1e-3)} {
    fail [format "known curve: leak_sq = %.6g A, by hand %.6g A (limit 0.1 %%)" $known(leak_$t) $leak_k]
}

puts [format "char_hand: n %.6f (hand %.6f), VGS %.6f V (hand %.6f), is_sq %.5g A (hand %.5g)" \
          $n_deck $n_hand $v(vgs_${t}_d11) $vgs_hand $v(issq_$t) $issq_hand]
puts [format "char_hand: c11 %.5g F/um (ramp %.5g), c12 %.5g F/um (ramp %.5g), leak_sq %.4g A (op %.4g)" \
          $v(c11_$t) $c11_ramp $v(c12_$t) $c12_ramp $v(leak_$t) $leak_op]
puts [format "char_hand: known curve n %.6f (hand %.6f), VGS %.6f V (hand %.6f), is_sq %.6g A (hand %.6g)" \
          $known(n_${t}_d11) $nk $known(vgs_${t}_d11) $vk $known(issq_$t) $issq_k]
puts "PASS $name"
exit 0
