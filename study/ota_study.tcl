#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# study/ota_study.tcl
# Design-study runs of mirror_ota with the kit's models
# ------------------------------------------------------------------------

namespace eval ::ota_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable netlist [file join $root build netlist mirror_ota.spice]
    variable core [file join $root build netlist mirror_core.spice]
    variable ibias 1e-6
    variable w 400.0
    variable samples 40

    # Iin (A) and gain of the mirror's operating points
    variable ol_points {{1e-9 0.03} {1e-9 30.0} {1e-6 0.03} {1e-6 10.0} {1e-6 30.0}}
}
if {[info commands ::sizing::n] eq ""} {
    source [file join $::ota_study::root sizing sizing.tcl]
}
if {[info commands ::sizing::char::errors] eq ""} {
    source [file join $::ota_study::root sizing char.tcl]
}

# ---- run output ---------------------------------------------------------

# dict of every name of NAMES printed as "name = number", each exactly once
# and finite, and no error line in the text
proc ::ota_study::parse {text names} {
    set bad [::sizing::char::errors $text]
    foreach line [split $text \n] {
        if {[regexp {^\s*\S+ error: } $line]} { lappend bad [string trim $line] }
    }
    if {[llength $bad]} {
        error "ota_study: the run failed: [join [lrange $bad 0 2] {; }]"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(.*?)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "ota_study: '$name' is printed twice"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "ota_study: '$name = $value' is not a number"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ota_study: '$name' is missing in the run's output"
        }
    }
    return $found
}

# ---- run folders --------------------------------------------------------

# folder with the kit's start-up file and a header of models, temperature,
# parameters and netlists. SEED 0 is the corner without mismatch.
proc ::ota_study::prepare {folder corner temp params seed includes} {
    set kitdir [::sizing::char::kitdir ihp-sg13g2]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kitdir .spiceinit] [file join $folder .spiceinit]
    set models [file join $kitdir models]
    set fh [open [file join $folder ota_header.sp] w]
    puts $fh "* $corner, $temp C, seed $seed"
    if {$seed > 0} {
        puts $fh ".lib [file join $models cornerMOShv.lib] mos_${corner}_mismatch"
        puts $fh ".option seed=$seed"
    } else {
        puts $fh ".lib [file join $models cornerMOShv.lib] mos_$corner"
    }
    puts $fh ".lib [file join $models cornerCAP.lib] cap_[dict get {tt typ ss wcs ff bcs} $corner]"
    puts $fh ".temp $temp"
    puts $fh ".param vdd=3.3"
    dict for {name value} $params {
        puts $fh ".param $name=$value"
    }
    foreach file $includes {
        if {![file isfile $file]} {
            error "ota_study: no netlist $file (make netlist first)"
        }
        puts $fh ".include $file"
    }
    close $fh
}

# DECK with the header included after its title line, written into FOLDER;
# the path of the copy. Signoff's decks carry no header of their own.
proc ::ota_study::compose {deck folder} {
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    set copy [file join $folder [file tail $deck]]
    # The study reads the devices' small-signal values, which ota_ol prints
    # only with probe = 1; the last .param wins.
    set end [lsearch -exact $lines ".end"]
    if {$end >= 0} { set lines [linsert $lines $end ".param probe=1"] }
    set fh [open $copy w]
    puts -nonewline $fh [join [linsert $lines 1 ".include ota_header.sp"] \n]
    close $fh
    return $copy
}

# output of ngspice on DECK in FOLDER, or an error if the run exits non-zero
proc ::ota_study::run {deck folder} {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} text]
    cd $here
    set fh [open [file join $folder ngspice.out] w]
    puts -nonewline $fh $text
    close $fh
    if {$code} {
        error "ota_study: ngspice failed in $folder: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}

# ---- benches ------------------------------------------------------------

variable ::ota_study::ol_names {imo vs k_keeper vg vos_mv idd gm_p2 id_p2 a1_db fu_hz gma_cg}

proc ::ota_study::ol {corner temp iin gain {seed 0} {tag ""}} {
    variable root
    variable netlist
    variable core
    variable ol_names
    set folder [file join $root build ota ol${tag}_${corner}_${temp}_${iin}_$gain]
    prepare $folder $corner $temp [dict create iin $iin gain $gain] $seed [list $netlist $core]
    set deck [compose [file join $root benches ota_ol.sp] $folder]
    return [parse [run $deck $folder] $ol_names]
}

variable ::ota_study::loop_names {vg2 a_loop vin_op vs_op vg_op ut iq_ota gm_mo k_keeper ph0 t0 fu_hz pm_deg}

proc ::ota_study::loop {corner temp iin gain} {
    variable root
    variable ibias
    variable netlist
    variable core
    variable loop_names
    set folder [file join $root build ota loop_${corner}_${temp}_${iin}_$gain]
    prepare $folder $corner $temp [dict create ibias $ibias gain $gain iin $iin] 0 \
        [list $netlist $core]
    return [parse [run [file join $root benches ota_loop.sp] $folder] $loop_names]
}

# the loop bench against sizing::loop::figures fed with the OTA's own
# gm_a/C_G and A1 and the closed loop's K, gm_o and V(S)
proc ::ota_study::compare {corner temp iin gain} {
    variable w
    set b  [loop $corner $temp $iin $gain]
    set o  [ol $corner $temp $iin $gain]
    set vs [dict get $b vs_op]
    set n  [::sizing::n $corner $temp -density [expr {$iin/$w}] -vs $vs]
    set caps [::sizing::caps $corner $temp -vs $vs]
    set gm1 [expr {$iin/($n*[dict get $b ut])}]
    set cin [expr {1e-12 + [dict get $caps c11]*$w}]
    set cs  [expr {2*[dict get $caps c12]*$w}]
    set a1  [expr {pow(10, [dict get $o a1_db]/20.0)}]
    set p [::sizing::loop::figures -gain [dict get $b a_loop] -k [dict get $b k_keeper] \
        -gm1 $gm1 -cin $cin -cs $cs -gma_cg [dict get $o gma_cg] -a1 $a1 \
        -gmo [dict get $b gm_mo] -n $n]
    return [dict create bench $b ol $o package $p n $n cin $cin cs $cs]
}

# ---- tables -------------------------------------------------------------

proc ::ota_study::main {argv} {
    variable ol_points
    variable samples
    set what [lindex $argv 0]
    switch -- $what {
        ol {
            puts [format "| %-6s | %-5s | %-6s | %-5s | %-9s | %-7s | %-8s | %-8s | %-9s |" \
                corner temp Iin gain "I(Mo)" "V(G)" "A1 (dB)" "Vos (mV)" "gm_a/C_G"]
            foreach p [::sizing::points] {
                lassign $p c t
                foreach op $ol_points {
                    lassign $op iin gain
                    if {[catch {ol $c $t $iin $gain} f]} {
                        puts [format "| %-6s | %-5s | %-6s | %-5s | failed: %s |" $c $t $iin $gain $f]
                        continue
                    }
                    puts [format "| %-6s | %-5s | %-6s | %-5s | %-9.3g | %-7.4f | %-8.2f | %-8.3g | %-9.4g |" \
                        $c $t $iin $gain [dict get $f imo] [dict get $f vg] [dict get $f a1_db] \
                        [dict get $f vos_mv] [dict get $f gma_cg]]
                }
            }
        }
        offset {
            puts [format "| %-6s | %-5s | %-10s | %-10s | %-10s | %-10s |" corner temp "mean (mV)" "sigma (mV)" "min (mV)" "max (mV)"]
            foreach p [::sizing::points] {
                lassign $p c t
                set v {}
                for {set s 1} {$s <= $samples} {incr s} {
                    set f [ol $c $t 1e-8 1.0 $s _mc$s]
                    lappend v [dict get $f vos_mv]
                }
                lassign [stats $v] mean sigma lo hi
                puts [format "| %-6s | %-5s | %-10.3f | %-10.3f | %-10.3f | %-10.3f |" $c $t $mean $sigma $lo $hi]
            }
        }
        loop {
            lassign [lrange $argv 1 end] c t iin gain
            set r [compare $c $t $iin $gain]
            dict with r {}
            puts "bench: $bench"
            puts "open loop: $ol"
            puts [format "n %.4f, C_IN %.4g F, C_S %.4g F" $n $cin $cs]
            puts [format "| %-8s | %-10s | %-10s | %-8s |" "" T0 "fu (Hz)" "PM (deg)"]
            puts [format "| %-8s | %-10.5g | %-10.5g | %-8.2f |" bench [dict get $bench t0] \
                [dict get $bench fu_hz] [dict get $bench pm_deg]]
            puts [format "| %-8s | %-10.5g | %-10.5g | %-8.2f |" package [dict get $package t0] \
                [expr {[dict get $package wu]/(2*acos(-1))}] [dict get $package pm]]
        }
        hand {
            hand
        }
        default {
            error "usage: ota_study.tcl ol|offset|hand|loop CORNER TEMP IIN GAIN"
        }
    }
}

# ---- hand checks at tt, 27 C, 1 nA, gain 0.1 ----------------------------

# Each figure against a hand calculation or a second simulation. A miss
# past its limit is an error.
proc ::ota_study::hand {} {
    variable ibias
    set r [compare tt 27 1e-9 0.1]
    set o [dict get $r ol]
    set b [dict get $r bench]
    set p [dict get $r package]

    # bias currents: IBIAS, the divider's 1/20 and three units of 1/500
    set iq_hand [expr {$ibias*(1.0 + 1.0/20 + 3.0/500)}]

    # C_G from the cap_cmim symbol's formula, 81.6 um square
    set side 81.6e-6
    set cg [expr {$side*$side*1.5e-3 + 4*$side*40e-12}]
    set gm_hand [expr {[dict get $o gm_p2]/$cg}]

    # A1 against the closed loop's T0, whose ratio to A1 the package gives
    set a1 [expr {pow(10, [dict get $o a1_db]/20.0)}]
    set t0_hand [dict get $p t0]

    # offset sigma from the kit's Pelgrom figures, pair and load at 100 um2,
    # the load referred to the input by gm_n/gm_p, taken as 1
    set pelgrom [expr {sqrt(2*(4.5/10.0)**2 + 2*(7.0/10.0)**2)}]

    set rows [list \
        [list "quiescent current (A)" [dict get $o idd] $iq_hand 0.05] \
        [list "gm_a/C_G (rad/s)" [dict get $o gma_cg] $gm_hand 0.05] \
        [list "loop T0 with the ol A1" [dict get $b t0] $t0_hand 0.05] \
        [list "loop crossover (Hz)" [dict get $b fu_hz] [expr {[dict get $p wu]/(2*acos(-1))}] 0.20]]
    set bad {}
    puts [format "| %-24s | %-11s | %-11s | %-7s | %-6s |" figure simulated hand miss limit]
    foreach row $rows {
        lassign $row what sim ref limit
        set miss [expr {$sim/$ref - 1}]
        puts [format "| %-24s | %-11.5g | %-11.5g | %+6.2f%% | %4.0f%%  |" $what $sim $ref [expr {100*$miss}] [expr {100*$limit}]]
        if {abs($miss) > $limit} { lappend bad $what }
    }
    set pm [dict get $b pm_deg]
    set pm_hand [dict get $p pm]
    puts [format "| %-24s | %-11.2f | %-11.2f | %+6.2f  | 10 deg |" "phase margin (deg)" $pm $pm_hand [expr {$pm - $pm_hand}]]
    if {abs($pm - $pm_hand) > 10} { lappend bad "phase margin" }
    puts [format "A1 %.2f dB; Pelgrom offset sigma %.3f mV" [dict get $o a1_db] $pelgrom]
    if {[llength $bad]} {
        error "ota_study: hand checks missed: [join $bad {, }]"
    }
}

# mean, sample sigma, least and greatest of a list of two or more numbers
proc ::ota_study::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "ota_study: stats needs two values or more, got $n" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum/$n}]
    set sq 0.0
    foreach v $values { set sq [expr {$sq + ($v - $mean)**2}] }
    set sorted [lsort -real $values]
    return [list $mean [expr {sqrt($sq/($n - 1))}] [lindex $sorted 0] [lindex $sorted end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ota_study::main $argv} err]} {
        puts stderr $err
        exit 1
    }
}
