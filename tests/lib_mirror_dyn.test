# ------------------------------------------------------------------------
# tests/lib_mirror_dyn.test
# loop, step and settle benches on a behavioural mirror
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# The stand-in (tests/cases/mirror_standin_dyn.sp) has M1, M2 and Mo as
# exponentials of one slope, an integrating first stage with a tanh
# current limit, an optional lag before Mo and an exponential clamp at IN,
# so each figure follows by hand from its parameters.
set base [file join $root build mirror_dyn_test]
file delete -force $base
file mkdir $base

set f [open [file join $root tests cases mirror_standin_dyn.sp]]
set standin [read $f]
close $f

set pi [expr {acos(-1)}]
set nut 0.03
set cin 1e-12
set cs 10e-15

# ---- helpers ----------------------------------------------------------------

# ngspice on BENCH with the stand-in's parameters SD (name value, without
# sd_) and the deck's PARAMS appended last, as signoff appends them; the
# figures printed, the whole output under "log" and the exit code under "rc"
proc run_bench {name bench {sd {}} {params {}}} {
    set text $::standin
    foreach {p v} $sd {
        if {![regsub -line "^\\.param sd_$p=.*\$" $text ".param sd_$p=$v" text]} {
            error "no .param sd_$p in the stand-in"
        }
    }
    set dir [file join $::base $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir mirror.sp] w]
    puts $f $text
    close $f

    set f [open [file join $::root benches $bench.sp]]
    set lines [split [read $f] \n]
    close $f
    set deck [list "[lindex $lines 0] (stand-in)" ".include mirror.sp"]
    # The cold op of the stand-in needs a hint for G; the real cell has none.
    lappend deck ".nodeset v(xdut.g)=0.45"
    foreach ln [lrange $lines 1 end] {
        if {[regexp {^\.include (\S+\.inc)$} $ln -> inc]} {
            set ln ".include [file join $::root benches $inc]"
        }
        if {$ln ne ".end"} { lappend deck $ln }
    }
    foreach {p v} $params { lappend deck ".param $p=$v" }
    lappend deck .end
    set f [open [file join $dir $name.sp] w]
    puts $f [join $deck \n]
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set ::env(SPICE_USERINIT_DIR) $dir
    set rc [catch {exec sh -c "cd '$dir' && exec ngspice -b $name.sp" 2>@1} out]
    set got [dict create log $out rc $rc]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set got $key $value
    }
    return $got
}

# a run voided with an error line that matches PATTERN, and FIGURE absent
proc voided {got figure pattern} {
    list [dict exists $got $figure] [expr {[dict get $got rc] != 0}] \
        [string match "*Error: $pattern*" [dict get $got log]]
}

# ---- hand loop --------------------------------------------------------------

# Return ratio of the stand-in at angular frequency W for Iin, gain A,
# first stage GMA into CG with DC gain A1, lag pole PLAG (Hz). M1, M2 and
# Mo have conductances Iin/nut, A Iin/nut and (1 + A) Iin/nut, and the
# IN and S nodes give
#   T = gmo gma gm1/((s cg + gma/a1)(gm1 gm2 + s (cin (gm1 + gm2) + cs gm1)
#       + s^2 cs cin)(1 + s/wlag))
# as {re im}.
proc hand_t {w iin a gma cg a1 plag} {
    set gm1 [expr {$iin/$::nut}]
    set gm2 [expr {$a*$iin/$::nut}]
    set gmo [expr {(1 + $a)*$iin/$::nut}]
    set num [expr {$gmo*$gma*$gm1}]
    # denominators as complex products
    set d1 [list [expr {$gma/$a1}] [expr {$w*$cg}]]
    set d2 [list [expr {$gm1*$gm2 - $w*$w*$::cs*$::cin}] \
                 [expr {$w*($::cin*($gm1 + $gm2) + $::cs*$gm1)}]]
    set d3 [list 1.0 [expr {$w/(2*$::pi*$plag)}]]
    set re 1.0
    set im 0.0
    foreach d [list $d1 $d2 $d3] {
        lassign $d x y
        set r [expr {$re*$x - $im*$y}]
        set im [expr {$re*$y + $im*$x}]
        set re $r
    }
    set m2 [expr {$re*$re + $im*$im}]
    list [expr {$num*$re/$m2}] [expr {-$num*$im/$m2}]
}

# {fu pm} of the first unity crossing, bisected in ln w from 1 mrad/s; the
# phase is unwrapped on a grid of 200 points a decade
proc hand_pm {args} {
    set x [expr {log(1e-3)}]
    set ph 0.0
    lassign [hand_t 1e-3 {*}$args] re im
    set last [expr {atan2($im, $re)}]
    for {set i 0} {$i < 2400} {incr i} {
        set xn [expr {$x + log(10)/200}]
        lassign [hand_t [expr {exp($xn)}] {*}$args] re im
        set p [expr {atan2($im, $re)}]
        set dp [expr {$p - $last}]
        if {$dp > $::pi} { set dp [expr {$dp - 2*$::pi}] }
        if {$dp < -$::pi} { set dp [expr {$dp + 2*$::pi}] }
        if {hypot($re, $im) <= 1} {
            set lo $x
            set hi $xn
            for {set k 0} {$k < 60} {incr k} {
                set mid [expr {0.5*($lo + $hi)}]
                lassign [hand_t [expr {exp($mid)}] {*}$args] r2 i2
                if {hypot($r2, $i2) > 1} { set lo $mid } else { set hi $mid }
            }
            set w [expr {exp($hi)}]
            lassign [hand_t $w {*}$args] r2 i2
            set d2 [expr {atan2($i2, $r2) - $last}]
            if {$d2 > $::pi} { set d2 [expr {$d2 - 2*$::pi}] }
            if {$d2 < -$::pi} { set d2 [expr {$d2 + 2*$::pi}] }
            return [list [expr {$w/(2*$::pi)}] [expr {180 + ($ph + $d2)*180/$::pi}]]
        }
        set ph [expr {$ph + $dp}]
        set last $p
        set x $xn
    }
    error "hand_pm: no crossing"
}

# frequency (Hz) where the unwrapped phase first reaches -135 degrees, on
# the grid of hand_pm and then bisected
proc hand_f135 {args} {
    set x [expr {log(1e-3)}]
    set ph 0.0
    lassign [hand_t 1e-3 {*}$args] re im
    set last [expr {atan2($im, $re)}]
    set goal [expr {-0.75*$::pi}]
    for {set i 0} {$i < 2400} {incr i} {
        set xn [expr {$x + log(10)/200}]
        set dp [phase_step $last $xn $args]
        if {$ph + $dp <= $goal} {
            set lo $x
            set hi $xn
            for {set k 0} {$k < 60} {incr k} {
                set mid [expr {0.5*($lo + $hi)}]
                if {$ph + [phase_step $last $mid $args] > $goal} { set lo $mid } else { set hi $mid }
            }
            return [expr {exp($hi)/(2*$::pi)}]
        }
        lassign [hand_t [expr {exp($xn)}] {*}$args] re im
        set last [expr {atan2($im, $re)}]
        set ph [expr {$ph + $dp}]
        set x $xn
    }
    error "hand_f135: the phase does not reach -135 degrees"
}

# phase change from LAST (rad) to the hand loop at ln w = X, within one step
proc phase_step {last x argl} {
    lassign [hand_t [expr {exp($x)}] {*}$argl] re im
    set d [expr {atan2($im, $re) - $last}]
    if {$d > $::pi} { set d [expr {$d - 2*$::pi}] }
    if {$d < -$::pi} { set d [expr {$d + 2*$::pi}] }
    return $d
}

# The tanh limit lowers the first stage's gm at its DC current G/RG:
# gma (1 - (G gma/(a1 islew))^2), with G where Mo carries (1 + A) Iin.
proc gma_eff {gma a1 iin a} {
    set vg [expr {$::nut*log((1 + $a)*$iin/4.5e-14)}]
    set x [expr {$vg*$gma/$a1/1e-10}]
    expr {$gma*(1 - $x*$x)}
}

# ---- loop -------------------------------------------------------------------

# gma/cg = 5e3/s and A1 = 1e4 at 1 nA, unity gain: an integrator to
# 0.08 Hz, the IN pole at 2.65 kHz, fu = 1.41 kHz and PM = 62.1 degrees
test mirror-loop-hand {loop: PM and fu against the hand loop} -body {
    set g [run_bench loop_hand loop {gma 5e-8 a1 1e4} {iin 1e-9 gain 1.0}]
    set a [dict get $g gain_set]
    lassign [hand_pm 1e-9 $a [gma_eff 5e-8 1e4 1e-9 $a] 10e-12 1e4 1e12] fu pm
    list [expr {abs([dict get $g pm_deg] - $pm) < 0.5}] \
         [expr {abs([dict get $g fu_hz]/$fu - 1) < 0.01}] \
         [expr {abs($pm - 62.1) < 0.2}] [dict get $g rc]
} -result {1 1 1 0}

# at gain 10 and 1 uA the IN pole is far above fu: PM near 90 degrees
test mirror-loop-gain10 {loop: gain 10 at 1 uA against the hand loop} -body {
    set g [run_bench loop_gain10 loop {gma 5e-8 a1 1e4} {iin 1e-6 gain 10.0}]
    set a [dict get $g gain_set]
    lassign [hand_pm 1e-6 $a [gma_eff 5e-8 1e4 1e-6 $a] 10e-12 1e4 1e12] fu pm
    list [expr {abs([dict get $g pm_deg] - $pm) < 0.5}] \
         [expr {abs([dict get $g fu_hz]/$fu - 1) < 0.01}] \
         [expr {abs([dict get $g gain_set] - 10) < 0.05}]
} -result {1 1 1}

# a lag at 100 Hz and the IN pole at 2.65 kHz below an integrator
# crossover of 16 kHz: fu = 1.19 kHz and PM = -19.4 degrees
test mirror-loop-negative {loop: a negative margin reads negative} -body {
    set g [run_bench loop_negative loop {gma 5e-7 a1 1e4 plag 100} {iin 1e-9 gain 1.0}]
    set a [dict get $g gain_set]
    lassign [hand_pm 1e-9 $a [gma_eff 5e-7 1e4 1e-9 $a] 10e-12 1e4 100] fu pm
    list [expr {abs([dict get $g pm_deg] - $pm) < 0.5}] \
         [expr {abs([dict get $g fu_hz]/$fu - 1) < 0.01}] [expr {[dict get $g pm_deg] < -15}]
} -result {1 1 1}

# The IN pole reading: past the integrator's 90 degrees the IN pole at
# 2.65 kHz puts -135 degrees at 2.64 kHz, CS taking the rest.
test mirror-loop-f135 {loop: f135_hz against the hand loop} -body {
    set g [run_bench loop_f135 loop {gma 5e-8 a1 1e4} {iin 1e-9 gain 1.0}]
    set a [dict get $g gain_set]
    set f [hand_f135 1e-9 $a [gma_eff 5e-8 1e4 1e-9 $a] 10e-12 1e4 1e12]
    list [expr {abs([dict get $g f135_hz]/$f - 1) < 0.01}] [expr {abs($f/2.64e3 - 1) < 0.01}] \
        [dict get $g rc]
} -result {1 1 0}

# A sweep that ends between fu and -135 degrees keeps the margin and
# leaves the IN pole reading out.
test mirror-loop-f135-absent {loop: no f135_hz past the sweep, the margin stands} -body {
    set g [run_bench loop_f135_short loop {gma 5e-8 a1 1e4} {iin 1e-9 gain 1.0 fstop 2000}]
    list [dict exists $g f135_hz] [dict exists $g pm_deg] [dict get $g rc] \
        [string match "*no f135_hz*" [dict get $g log]]
} -result {0 1 0 1}

test mirror-loop-no-crossing {loop: a sweep that ends below fu voids} -body {
    voided [run_bench loop_short loop {gma 5e-8 a1 1e4} {iin 1e-9 gain 1.0 fstop 100}] \
        pm_deg "loop_probe: no unity crossing in the sweep"
} -result {0 1 1}

test mirror-loop-bad-gain {loop: a gain of 0 voids} -body {
    voided [run_bench loop_bad_gain loop {gma 5e-8 a1 1e4} {gain 0}] pm_deg "loop: the gain*"
} -result {0 1 1}

# With gma = 5 uS and a lag at 1 kHz the cold op lands with IN at 2.15 V
# and Mo off (ngspice 45).
test mirror-loop-false-point {loop: a false operating point voids} -body {
    voided [run_bench loop_false loop {gma 5e-6 a1 1e4 plag 1e3} {iin 1e-9 gain 1.0}] pm_deg \
        "mirror_point: false or lost operating point*"
} -result {0 1 1}

# ---- step -------------------------------------------------------------------

# Gain 10, 10 nA to 100 nA, slew 1 V/s: Mo stays at 110 nA while IN
# settles, so M1 takes 100 nA and M2 10 nA, V(IN) = VG2 + nut ln 10 =
# VC + 2 nut ln 10 and Io dips by 90 %.
test mirror-step-no-clamp {step: peak V(IN) and dip against the frozen-Mo hand values} -body {
    set g [run_bench step_case1 step {cg 100p} {case 1 gain 10 tpre 100m tdel 150m tstop 300m}]
    set peak [expr {1.2 + 2*$nut*log(10)}]
    list [expr {abs([dict get $g vin_peak_v] - $peak) < 0.5e-3}] \
         [expr {abs([dict get $g io_dip_pct] - 90) < 0.1}] [dict get $g rc]
} -result {1 1 0}

# 1 nA to 1 uA at unity gain: IN runs into the clamp, which takes
# 1 uA - 2 nA at VC + 1 V + nuc ln(exp(I/iknee) - 1); Io is cut off.
test mirror-step-clamp {step: the clamp's plateau and a full dip} -body {
    set g [run_bench step_case2 step {islew 1e-8} \
               {case 2 gain 1.0 tpre 0.2m tdel 0.5m tstop 2m steps 100000}]
    set peak [expr {2.2 + 0.01*log(exp(0.998e-6/1e-7) - 1)}]
    list [expr {abs([dict get $g vin_peak_v] - $peak) < 1e-3}] \
         [expr {abs([dict get $g io_dip_pct] - 100) < 0.01}]
} -result {1 1}

# The power-up starts from the op at VDD = 0, where the first stage is off
# and Mo carries almost nothing, so the clamp takes the whole 1 uA and IN
# starts on the clamp's plateau; the first stage then draws it down.
test mirror-step-power-up {step: power-up peak on the clamp plateau} -body {
    set g [run_bench step_case3 step {islew 1e-8} {case 3 gain 1.0 tstop 2m steps 100000}]
    set peak [expr {2.2 + 0.01*log(exp(1e-6/1e-7) - 1)}]
    set v [dict get $g vin_peak_v]
    list [expr {abs($v - $peak) < 1e-3}] [dict exists $g io_dip_pct]
} -result {1 0}

test mirror-step-pre-phase {step: a loop that has not reached the searched point at the step voids} -body {
    voided [run_bench step_pre step {cg 1n} {case 1 gain 10 tpre 100m tdel 150m tstop 300m}] \
        vin_peak_v "step: at the step*"
} -result {0 1 1}

test mirror-step-bad-case {step: case 4 voids} -body {
    voided [run_bench step_bad_case step {} {case 4}] vin_peak_v "step: case must be*"
} -result {0 1 1}

test mirror-step-not-settled {step: Io away from its end value at the end voids} -body {
    voided [run_bench step_short step {cg 100p} {case 1 gain 10 tpre 100m tdel 150m tstop 160m}] \
        vin_peak_v "step: Io has not settled*"
} -result {0 1 1}

# ---- settle -----------------------------------------------------------------

# Slew-limited: G rises at (islew - V(G)/RG)/cg until Mo carries
# 100 nA + 99 % of Io's end value, from Iin + Io at the start.
test mirror-settle-hand {settle: t1pct against the slew time} -body {
    set g [run_bench settle settle {} {tstop 20m}]
    set imo 4.5e-14
    set rg [expr {1e7/1e-5}]
    set mo0 [expr {2*1e-8}]
    set mo1 [expr {1e-7 + 0.99*1e-7}]
    set g0 [expr {$nut*log($mo0/$imo)}]
    set g1 [expr {$nut*log($mo1/$imo)}]
    set ginf [expr {1e-10*$rg}]
    set t [expr {$rg*10e-12*log(($ginf - $g0)/($ginf - $g1))*1e6}]
    list [expr {abs([dict get $g t1pct_us]/$t - 1) < 0.01}] [expr {abs($t - 6920) < 30}]
} -result {1 1}

test mirror-settle-short {settle: a run that ends before Io settles voids} -body {
    voided [run_bench settle_short settle {} {tstop 5m}] t1pct_us "settle: Io is not within*"
} -result {0 1 1}

finish
