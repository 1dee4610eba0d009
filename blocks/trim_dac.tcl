# ------------------------------------------------------------------------
# blocks/trim_dac.tcl
# Trim ladder with its 6-bit tap selector tree
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::dac {}

# ---- plan -------------------------------------------------------------------

# ladder and switch sizes (um)
proc ::sautune::dac::sizes {} {
    return [dict create \
        units   64 \
        rw      1.0 \
        rl      1.285 \
        sw      1.0 \
        sl      0.45 \
        levels  6 \
        left    -6.0 \
        wire    0.30 \
        jog     1.40]
}

# centre x of tap k of the ladder
proc ::sautune::dac::tap_x {k} {
    set S [sizes]
    set G [::sautune::rppd::geo [dict get $S rw]]
    return [::sautune::snap [expr {$k * [dict get $G pitch] + [dict get $S rw] + [dict get $G gap] / 2.0}]]
}

# unit centres of each level
# A level-1 unit sits between its two taps, and every unit above midway
# between its two inputs, so each level's wires stay inside their pair.
proc ::sautune::dac::centres {} {
    set S [sizes]
    set row {}
    for {set j 0} {$j < [dict get $S units] / 2} {incr j} {
        lappend row [::sautune::snap [expr {([tap_x [expr {2 * $j}]] + [tap_x [expr {2 * $j + 1}]]) / 2.0}]]
    }
    set out [list $row]
    for {set k 2} {$k <= [dict get $S levels]} {incr k} {
        set next {}
        foreach {a b} $row { lappend next [::sautune::snap [expr {($a + $b) / 2.0}]] }
        lappend out $next
        set row $next
    }
    return $out
}

# ---- wiring -----------------------------------------------------------------

# vertical, horizontal at yj, vertical
proc ::sautune::dac::route {layer xa ya xb yb yj} {
    set h [expr {[dict get [sizes] wire] / 2.0}]
    ::sautune::rect $layer [expr {$xa - $h}] [expr {min($ya, $yj) - $h}] [expr {$xa + $h}] [expr {max($ya, $yj) + $h}]
    if {abs($xb - $xa) > 1e-9} {
        ::sautune::rect $layer [expr {min($xa, $xb) - $h}] [expr {$yj - $h}] [expr {max($xa, $xb) + $h}] [expr {$yj + $h}]
    }
    ::sautune::rect $layer [expr {$xb - $h}] [expr {min($yb, $yj) - $h}] [expr {$xb + $h}] [expr {max($yb, $yj) + $h}]
}

# port label over a wire end, width of the wire
proc ::sautune::dac::label {net layer x y idx} {
    ::sautune::pin $net $layer [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}] $idx
}

# ---- drawing ----------------------------------------------------------------

proc ::sautune::trim_dac {name} {
    set S [dac::sizes_checked]
    dict with S {}
    set G [::sautune::rppd::geo $rw]
    set ports {VDD VSS VG2 VG2C L0 L31 L33 L63 L64 T0 T1 T2 T3 T4 T5}

    # ladder as a subcell at the origin
    set ladder ${name}_rpl
    rppd_ladder $ladder $units $rw $rl
    newcell $name
    box values 0 0 0 0
    getcell $ladder child 0 0 parent 0 0

    # ring and tap stub ends of the ladder
    set ringb [expr {-[dict get $G head] - [dict get $G clear]}]
    set ringo [expr {$ringb - [dict get $G ring]}]
    set ybot [expr {$ringo - [dict get $G out]}]
    set ytopvia [expr {$rl + ([dict get $G c0] + [dict get $G c1]) / 2.0}]

    # switch rows, level 1 under the ladder
    set R [::sautune::swr::geo $sw $sl]
    set pitch [expr {$sw + [dict get $R below] + [dict get $R above]}]
    set yd1 [expr {$ringo - [dict get $R above] - $sw}]
    set rows {}
    set k 0
    foreach row [dac::centres] {
        set yd [expr {$yd1 - $k * $pitch}]
        lappend rows [draw_switch_row $left $yd $sw $sl $row -odd T$k -even T${k}B -vss VSS -vdd VDD]
        incr k
    }

    # level 1: even taps down in Metal2, odd taps over the ladder in Metal3
    set r1 [lindex $rows 0]
    for {set j 0} {$j < $units / 2} {incr j} {
        lassign [dict get $r1 src,$j] xa xb ys
        set xe [dac::tap_x [expr {2 * $j}]]
        set xo [dac::tap_x [expr {2 * $j + 1}]]
        dac::route m2 $xe [expr {$ybot + 0.4}] $xa $ys $ys
        via v2 $xo $ytopvia
        via v2 $xb $ys
        dac::route m3 $xo $ytopvia $xb $ys $ys
    }

    # levels 2 and up: each node down to its parent's input
    for {set k 1} {$k < $levels} {incr k} {
        set lower [lindex $rows [expr {$k - 1}]]
        set upper [lindex $rows $k]
        set yj [expr {$yd1 - ($k - 1) * $pitch - $jog}]
        set n [llength [lindex [dac::centres] $k]]
        for {set i 0} {$i < $n} {incr i} {
            lassign [dict get $upper src,$i] xa xb ys
            lassign [dict get $lower drn,[expr {2 * $i}]] xl yl
            lassign [dict get $lower drn,[expr {2 * $i + 1}]] xr yr
            dac::route m2 $xl $yl $xa $ys $yj
            dac::route m2 $xr $yr $xb $ys $yj
        }
    }

    # output VG2 below the last row
    set last [lindex $rows end]
    lassign [dict get $last drn,0] xg yg
    set yout [expr {[dict get $last bottom] - 0.4}]
    dac::route m2 $xg $yg $xg $yout $yout

    # VSS rail: ladder ring and every tie strip
    lassign [dict get $r1 rail] xv0 xv1
    set xv [::sautune::snap [expr {$xv0 + 0.2}]]
    set yring [expr {($ringb + $ringo) / 2.0}]
    set ylow [dict get $last tie]
    ::sautune::rect m2 [expr {$xv - 0.2}] [expr {$ylow - 0.2}] [expr {$xv + 0.2}] [expr {$yring + 0.2}]
    via v1 $xv $yring
    foreach r $rows { via v1 $xv [dict get $r tie] }

    # ports
    lassign [dict get $r1 vdd] a b c d
    pin VDD m1 $a [expr {$d - 0.8}] $c $d 1
    dac::label VSS m2 $xv [expr {$ringo - 0.6}] 2
    dac::label VG2 m2 $xg [expr {$yout + 0.25}] 3
    set ytap [expr {$ybot - 0.4}]
    dac::label VG2C m2 [dac::tap_x 32] $ytap 4
    dac::label L0 m2 [dac::tap_x 0] $ytap 5
    set idx 5
    foreach t {31 33 63} {
        dac::label L$t m3 [dac::tap_x $t] [expr {$ringo - 0.6}] [incr idx]
    }
    set x64 [dac::tap_x $units]
    ::sautune::rect m2 [expr {$x64 - 0.15}] [expr {$ybot - 0.8}] [expr {$x64 + 0.15}] [expr {$ybot + 0.8}]
    dac::label L64 m2 $x64 $ytap [incr idx]
    set k 0
    foreach r $rows {
        lassign [dict get $r odd] a b c d
        pin T$k m1 $a $b $c $d [incr idx]
        incr k
    }

    # inverter outputs named as in the schematic, not ports
    set k 0
    foreach r $rows {
        lassign [dict get $r even] a b c d
        box values [snap $a] [snap $b] [snap $c] [snap $d]
        label T${k}B c m1
        incr k
    }
    return $ports
}

# sizes, with the tree's reach checked against the ladder
proc ::sautune::dac::sizes_checked {} {
    set S [sizes]
    if {[dict get $S units] != 1 << [dict get $S levels]} {
        error "trim_dac: [dict get $S units] units do not make a tree of [dict get $S levels] levels"
    }
    return $S
}
