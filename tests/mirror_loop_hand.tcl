#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# tests/mirror_loop_hand.tcl
# mirror's loop gain, crossover and IN pole against the arithmetic
# ------------------------------------------------------------------------

set name mirror_loop_hand
set out  build/signoff/mirror_loop_hand
set iin  1e-9
set gain 0.1
set here [file dirname [file normalize [info script]]]
source [file join $here hand_setup.tcl]

# ---- run --------------------------------------------------------------------

# A run log given as the argument is judged in place of a run.
set log [benchlog loop $out --schematic --corner tt --at temp=27 \
             --at iin=$iin --at gain=$gain --at hand=1]

set names {
    t0_db fu_hz pm_deg f135_hz gain_set
    op_m1_id op_m1_gm op_m1_gmb op_m1_gds op_m1_cgg op_m1_cgsol op_m1_cjd op_m1_cjs
    op_m2_id op_m2_gm op_m2_gmb op_m2_gds op_m2_cgs op_m2_cgsol op_m2_cjs
    op_mk_id op_mk_gm op_mk_gmb op_mk_gds op_mk_cgs op_mk_cgsol op_mk_cjs
    op_md_cgs op_md_cgd op_md_cgsol op_md_cgdol op_md_cjs op_md_cjd
    op_mp1_gm op_mp1_cgg op_mp1_cgsol op_mp1_cgdol op_mp2_gds
    op_mp4_gm op_mp4_gmb op_mp4_gds op_mp4_cjd op_mp4_cgdol
    op_mn2_gds op_mn4_gm op_mn4_gmb op_mn4_gds op_mn4_cjd op_mn4_cgdol
    op_mo_id op_mo_gm op_mo_gds op_mo_cgg op_mo_cgsol op_mo_cgdol op_mo_cjd op_cg
    op_mcl_cgs op_mcl_cgsol op_mcl_cjs
}
set fig [logfigures $log $names]
dict with fig {}

if {!(abs($gain_set/$gain - 1) < 5e-3)} { fail "Io/Iin = $gain_set is not within 0.5 % of $gain" }
if {!(abs($op_m1_id/$iin - 1) < 0.01)} { fail "M1 carries $op_m1_id A, not Iin = $iin A" }

# ---- hand values ------------------------------------------------------------

# The loop of the architecture's section 3.3 with the operating point's
# conductances and capacitances. Mo's gm is taken as it is, not as
# (1 + A + K) gm1, because its source sits at VSS and its slope factor is
# above M1's. The IN-S overlap of M1 is counted at IN with S held, so C_S
# holds the other devices' shares only.
set gm1   [expr {$op_m1_gm + $op_m1_gds}]
set gms1  [expr {$op_m1_gm + $op_m1_gmb + $op_m1_gds}]
set gs    [expr {$op_m2_gm + $op_m2_gmb + $op_m2_gds + $op_mk_gm + $op_mk_gmb + $op_mk_gds + $op_mo_gds}]
set gmo   $op_mo_gm
set cin   [expr {1e-12 + $op_m1_cgg + $op_m1_cgsol + $op_m1_cjd
                 + $op_mp1_cgg + $op_mp1_cgsol + $op_mp1_cgdol
                 + $op_mcl_cgs + $op_mcl_cgsol + $op_mcl_cjs}]
set cs    [expr {$op_m1_cjs + $op_m2_cgs + $op_m2_cgsol + $op_m2_cjs
                 + $op_mk_cgs + $op_mk_cgsol + $op_mk_cjs
                 + $op_md_cgs + $op_md_cgd + $op_md_cgsol + $op_md_cgdol + $op_md_cjs + $op_md_cjd
                 + $op_mo_cjd + $op_mo_cgdol}]
set cg    [expr {$op_cg + $op_mo_cgg + $op_mo_cgsol + $op_mo_cgdol
                 + $op_mp4_cjd + $op_mp4_cgdol + $op_mn4_cjd + $op_mn4_cgdol}]

# first stage: the pair's gm into the two cascoded halves at G
set gma   $op_mp1_gm
set gout  [expr {$op_mn4_gds*$op_mn2_gds/($op_mn4_gm + $op_mn4_gmb + $op_mn4_gds)
                 + $op_mp4_gds*$op_mp2_gds/($op_mp4_gm + $op_mp4_gmb + $op_mp4_gds)}]
foreach v {gm1 gms1 gs gmo cin cs cg gma gout} {
    if {!([set $v] > 0)} { fail "$v = [set $v] from the operating point is not positive" }
}
set a1    [expr {$gma/$gout}]

set pi    [expr {acos(-1)}]
set ut    [expr {8.617333262e-5*(27 + 273.15)}]
set a     [expr {$op_m2_id/$op_m1_id}]
set k     [expr {$op_mk_id/$op_m1_id}]
set ratio [expr {$gmo*$gms1/($gm1*$gs)}]
set wc    [expr {$gma/$cg*$ratio}]
set p_in  [expr {$gm1*$gs/($cin*($gs + $gms1))}]
set r33   [expr {(1 + $a + $k)/($a + $k)}]

# T(jw) of the loop arithmetic as {magnitude, phase in degrees}. The phase
# is a sum of two continuous arguments and needs no unwrapping.
proc loop_t {w} {
    global a1 cg gma gmo gms1 gm1 gs cin cs pi
    set x  [expr {$w*$a1*$cg/$gma}]
    set re [expr {$gm1*$gs - $w*$w*$cin*$cs}]
    set im [expr {$w*($gm1*$cs + $cin*($gs + $gms1))}]
    list [expr {$a1/hypot(1.0, $x)*$gmo*$gms1/hypot($re, $im)}] \
         [expr {(-atan($x) - atan2($im, $re))*180/$pi}]
}

# frequency (Hz) where part I of loop_t falls through GOAL, both parts
# falling monotonically with w
proc loop_at {i goal} {
    set lo [expr {log(1e-6)}]
    set hi [expr {log(1e12)}]
    if {[lindex [loop_t [expr {exp($lo)}]] $i] <= $goal || [lindex [loop_t [expr {exp($hi)}]] $i] > $goal} {
        fail "the loop arithmetic does not pass [lindex {|T| phase} $i] = $goal between 1 urad/s and 1 Trad/s"
    }
    for {set n 0} {$n < 100} {incr n} {
        set mid [expr {0.5*($lo + $hi)}]
        if {[lindex [loop_t [expr {exp($mid)}]] $i] > $goal} { set lo $mid } else { set hi $mid }
    }
    expr {exp(0.5*($lo + $hi))/(2*$::pi)}
}

set t0_hand   [lindex [loop_t 0.0] 0]
set fu_hand   [loop_at 0 1.0]
set f135_hand [loop_at 1 -135.0]
set pm_hand   [expr {180 + [lindex [loop_t [expr {2*$pi*$fu_hand}]] 1]}]
set t0        [expr {pow(10, $t0_db/20.0)}]

puts [format "A %.4f, K %.4f, n1 %.4f, n_o %.4f" $a $k [expr {$gms1/$op_m1_gm}] \
          [expr {$op_mo_id/($op_mo_gm*$ut)}]]
puts [format "C_IN %.4g F, C_S %.4g F, C_G %.4g F, A1 %.5g (%.2f dB), gm_a/C_G %.5g rad/s" \
          $cin $cs $cg $a1 [expr {20*log10($a1)}] [expr {$gma/$cg}]]
puts [format "gm_o gms1/(gm1 G_S) %.4f, (1 + A + K)/(A + K) %.4f" $ratio $r33]
puts [format "closed forms: wc/2pi %.5g Hz (%.5g Hz with the ratio of A and K), p_in/2pi %.5g Hz (%.5g Hz)" \
          [expr {$wc/(2*$pi)}] [expr {$gma/$cg*$r33/(2*$pi)}] [expr {$p_in/(2*$pi)}] \
          [expr {$op_m1_gm/$cin/$r33/(2*$pi)}]]

# ---- checks -----------------------------------------------------------------

# A factor of 2 in gm_a/C_G moves fu by about +80/-50 % and the margin by
# 10 to 14 degrees here, and one in C_IN moves f135 by +80/-45 %. The
# arithmetic leaves out the first stage's inner poles, a few percent.
set rows [list \
    [list "T0"        $t0      $t0_hand   0.10] \
    [list "fu (Hz)"   $fu_hz   $fu_hand   0.10] \
    [list "f135 (Hz)" $f135_hz $f135_hand 0.10]]
set bad {}
puts [format "%-10s %12s %12s %8s %6s" figure bench hand miss limit]
foreach row $rows {
    lassign $row what sim ref limit
    set miss [expr {$sim/$ref - 1}]
    puts [format "%-10s %12.5g %12.5g %+7.2f%% %5.0f%%" $what $sim $ref [expr {100*$miss}] [expr {100*$limit}]]
    if {!(abs($miss) <= $limit)} {
        lappend bad [format "%s %.5g against %.5g (limit %.0f %%)" $what $sim $ref [expr {100*$limit}]]
    }
}
puts [format "%-10s %12.3f %12.3f %+8.2f %6s" "PM (deg)" $pm_deg $pm_hand [expr {$pm_deg - $pm_hand}] 5]
if {!(abs($pm_deg - $pm_hand) <= 5.0)} {
    lappend bad [format "PM %.2f deg against %.2f deg (limit 5 deg)" $pm_deg $pm_hand]
}
if {[llength $bad]} { fail [join $bad {; }] }
puts "PASS $name"
exit 0
