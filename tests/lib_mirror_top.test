# ------------------------------------------------------------------------
# tests/lib_mirror_top.test
# mirror top-level schematic, operating point and clamp
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root sizing sizing.tcl]
source [file join $root benches mirror_op.tcl]

set work [file join $root build mirror_top]
file delete -force $work
file mkdir $work
set netdir [file join $work netlist]
set netlist [file join $netdir mirror.spice]

# ---- helpers ----------------------------------------------------------------

proc writefile {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# lines of the .subckt CELL in TEXT, '+' lines joined
proc body {text cell} {
    set out {}
    set inside 0
    foreach line [split [::mirrorop::joined $text] \n] {
        if {[string equal -nocase [lrange $line 0 1] [list .subckt $cell]]} {
            set inside 1
            lappend out $line
        } elseif {$inside && [string match -nocase .ends* $line]} {
            return $out
        } elseif {$inside && [string trim $line] ne "" && ![string match {[*]*} [string trim $line]]} {
            lappend out $line
        }
    }
    error "no .subckt $cell"
}

proc instance {text cell name} {
    foreach line [body $text $cell] {
        if {[string equal -nocase [lindex $line 0] $name]} { return $line }
    }
    error "no $name in $cell"
}

# a dict of figures that passes, to be spoiled one at a time
proc good_figures {} {
    set figs [dict create]
    foreach code {32 0 63} a {1.0 0.672 1.469} {
        foreach {name value} {dvin 0 vs 0.69 vg 0.5 vg2 1.2 iq 3e-6 ivg2c 0
                              imo 3e-8 ik 1.5e-8 ild 1e-6 ilp 1e-6 iln 1e-6 iota 6e-8 lsb 4e-4} {
            dict set figs ${name}_$code $value
        }
        dict set figs a_$code $a
    }
    dict set figs a_0 [::sizing::trim::code_gain 0 tt 27]
    dict set figs a_63 [::sizing::trim::code_gain 63 tt 27]
    return $figs
}

proc spoiled {args} {
    set figs [good_figures]
    foreach {name value} $args { dict set figs $name $value }
    return [::mirrorop::check $figs tt 27]
}

# ---- netlist ----------------------------------------------------------------

test top-netlist-1 {netlist.sh writes the mirror} -body {
    exec bash [file join $root xschem netlist.sh] mirror $netdir 2>@1
    file isfile $netlist
} -result 1

set text [::mirrorop::readfile $netlist]

test top-netlist-2 {ports in the symbol's order} -body {
    lrange [lindex [body $text mirror] 0] 2 end
} -result {VDD VSS IN OUT VC VG2C IBIAS SO S T0 T1 T2 T3 T4 T5}

test top-netlist-3 {instances of the mirror} -body {
    lsort [lmap line [lrange [body $text mirror] 1 end] {lindex $line 0}]
} -result {XMCL XMLD XMLDC XMLM XMLMC XMLN XMLNC XMLP XMLPC x_core x_ladder x_ota x_select}

test top-netlist-4 {core and OTA connections} -body {
    list [lrange [instance $text mirror x_core] 1 end] [lrange [instance $text mirror x_ota] 1 end]
} -result {{IN OUT VG2 VC VDD S VSS mirror_core} {VDD VSS IN VC IBIAS G SO mirror_ota}}

test top-netlist-5 {clamp: hv pmos 1/1 um, source IN, gate VC, drain G, bulk VDD} -body {
    set line [instance $text mirror XMCL]
    list [lrange $line 1 5] [param $line w] [param $line l] [param $line m]
} -result {{G VC IN VDD sg13_hv_pmos} 1.0 1.0 1.0}

test top-netlist-6 {ladder copies equal the OTA's IBIAS diode and each other} -body {
    set diode [instance $text mirror_ota XMB0]
    set out {}
    foreach name {XMLN XMLM} {
        set line [instance $text mirror $name]
        lappend out [expr {[lrange $line 2 5] eq {IBIAS VSS VSS sg13_hv_nmos} &&
                           [lrange $line 6 end] eq [lrange $diode 6 end]}]
    }
    set d [instance $text mirror XMLD]
    set p [instance $text mirror XMLP]
    lappend out [lrange $d 1 4] [lrange $p 2 4] [expr {[lrange $d 5 end] eq [lrange $p 5 end]}]
} -result {1 1 {PL PL VDD VDD} {PL VDD VDD} 1}

test top-netlist-7 {ladder ends, centre on VG2C, selector on M2's gate} -body {
    set ladder [instance $text mirror x_ladder]
    set select [instance $text mirror x_select]
    list [lindex $ladder 1] [lindex $ladder 2] [lindex $ladder 34] [lindex $ladder 66] \
        [lrange $select 1 9] [lindex $select 42] \
        [expr {[lrange $ladder 2 65] eq [lrange $select 10 73]}]
} -result {VSS L0 VG2C L64 {VDD VSS VG2 T0 T1 T2 T3 T4 T5} VG2C 1}

test top-netlist-8 {no ideal element in any sub-circuit} -body {
    set bad {}
    foreach line [devlines [::mirrorop::joined $text]] {
        if {![string match -nocase x* [lindex $line 0]]} { lappend bad [lindex $line 0] }
    }
    set bad
} -result {}

# ---- garbled input ----------------------------------------------------------

test top-garbled-1 {a missing netlist is refused} -body {
    ::mirrorop::prepare [file join $work nofile] mirror_op tt 27 [file join $work none.spice]
} -returnCodes error -match glob -result {*no file*}

test top-garbled-2 {a netlist without .subckt mirror is refused} -body {
    writefile [file join $work garbled.spice] "* cut short\nXM1 a b c d sg13_hv_nmos\n"
    ::mirrorop::prepare [file join $work garbled] mirror_op tt 27 [file join $work garbled.spice]
} -returnCodes error -match glob -result {*no .subckt mirror*}

test top-garbled-3 {a netlist without .ends is refused} -body {
    writefile [file join $work noends.spice] [string map {.ends {} .ENDS {}} $text]
    ::mirrorop::prepare [file join $work noends] mirror_op tt 27 [file join $work noends.spice]
} -returnCodes error -match glob -result {*no .ends*}

test top-garbled-4 {a netlist without the clamp is refused by the clamp bench} -body {
    writefile [file join $work noclamp.spice] [regsub -line -all {^XMCL .*$} $text {}]
    ::mirrorop::prepare [file join $work noclamp] clamp_leak tt 27 [file join $work noclamp.spice]
} -returnCodes error -match glob -result {*0 clamp lines*}

test top-garbled-5 {an unknown corner is refused} -body {
    ::mirrorop::prepare [file join $work badcorner] mirror_op fs 27 $netlist
} -returnCodes error -match glob -result {*not tt, ss or ff*}

test top-garbled-6 {a garbled netlist fails the run} -body {
    set bad [file join $work broken.spice]
    writefile $bad [regsub -line {^x_core .*$} $text {x_core IN OUT mirror_core}]
    set folder [file join $work broken]
    ::mirrorop::prepare $folder mirror_op tt 27 $bad
    ::mirrorop::run $folder mirror_op
} -returnCodes error -match glob -result {mirror_op: mirror_op:*}

test top-garbled-7 {a garbled seed or sample count is refused} -body {
    list [catch {::mirrorop::models tt 27 -1}] [catch {::mirrorop::models tt 27 x}] \
        [catch {::mirrorop::mismatch $work tt 27 $netlist 1}]
} -result {1 1 1}

test top-garbled-9 {a figure of a code not run is refused} -body {
    ::mirrorop::figures "a_32 = 1\n" {32}
} -returnCodes error -match glob -result {*dvin_32*printed 0 times*}

test top-garbled-10 {a code count other than 1 or 3 is refused} -body {
    ::mirrorop::prepare [file join $work badcount] mirror_op tt 27 $netlist 0 2
} -returnCodes error -match glob -result {*ncodes*}

test top-garbled-8 {a seed selects the mismatch library} -body {
    list [regexp {mos_tt_mismatch\n\.option seed=3\n} [::mirrorop::models tt 27 3]] \
        [regexp {mos_tt\n} [::mirrorop::models tt 27]]
} -result {1 1}

test top-figure-1 {a figure printed twice, never or garbled is refused} -body {
    set out {}
    foreach sample {"a_32 = 1\na_32 = 1\n" "b = 1\n" "a_32 = 1.0x\n" "a_32 = nan\n"} {
        lappend out [catch {::mirrorop::figure $sample a_32}]
    }
    lappend out [::mirrorop::figure "a_32 = 0.5\n" a_32]
} -result {1 1 1 1 0.5}

# ---- check ------------------------------------------------------------------

test top-check-1 {the good figures pass} -body {
    ::mirrorop::check [good_figures] tt 27
} -result {}

test top-check-2 {V(IN) just past 5 mV either way fails, just inside passes} -body {
    list [llength [spoiled dvin_32 5.1e-3]] [llength [spoiled dvin_0 -5.1e-3]] \
        [llength [spoiled dvin_63 4.9e-3]] [llength [spoiled dvin_32 -4.9e-3]]
} -result {1 1 0 0}

test top-check-3 {G outside the first stage's range fails} -body {
    list [llength [spoiled vg_32 0.249]] [llength [spoiled vg_63 1.501]] \
        [llength [spoiled vg_0 0.251]] [llength [spoiled vg_32 1.499]]
} -result {1 1 0 0}

test top-check-4 {S outside 0 to VC fails} -body {
    list [llength [spoiled vs_32 1.2]] [llength [spoiled vs_0 -0.01]] [llength [spoiled vs_63 1.19]]
} -result {1 1 0}

test top-check-5 {quiescent current just past 10 uA fails} -body {
    list [llength [spoiled iq_32 10.01e-6]] [llength [spoiled iq_32 9.99e-6]]
} -result {1 0}

test top-check-6 {net VG2C current beyond 10 nA either way fails} -body {
    list [llength [spoiled ivg2c_32 10.1e-9]] [llength [spoiled ivg2c_32 -10.1e-9]] \
        [llength [spoiled ivg2c_32 9.9e-9]]
} -result {1 1 0}

test top-check-7 {A at code 32 outside the trim range of 1 fails} -body {
    set up [expr {1.0 / [::sizing::trim::code_gain 0 tt 27]}]
    set down [expr {1.0 / [::sizing::trim::code_gain 63 tt 27]}]
    set out {}
    foreach a32 [list [expr {$up * 1.001}] [expr {$down * 0.999}] [expr {$up * 0.999}] [expr {$down * 1.001}]] {
        lappend out [llength [spoiled a_32 $a32 \
            a_0 [expr {$a32 * [::sizing::trim::code_gain 0 tt 27]}] \
            a_63 [expr {$a32 * [::sizing::trim::code_gain 63 tt 27]}]]]
    }
    set out
} -result {1 1 0 0}

test top-check-8 {a code step 3 % off the sizing package fails, either code and sign} -body {
    set g0 [::sizing::trim::code_gain 0 tt 27]
    set g63 [::sizing::trim::code_gain 63 tt 27]
    list [llength [spoiled a_0 [expr {$g0 * 1.031}]]] [llength [spoiled a_63 [expr {$g63 * 0.969}]]] \
        [llength [spoiled a_0 [expr {$g0 * 0.971}]]] [llength [spoiled a_63 [expr {$g63 * 1.029}]]]
} -result {1 1 0 0}

test top-check-9 {a swapped trim direction fails} -body {
    llength [spoiled a_0 [::sizing::trim::code_gain 63 tt 27] a_63 [::sizing::trim::code_gain 0 tt 27]]
} -result 2

test top-leak-1 {the worst leakage is the largest magnitude, in both orders} -body {
    list [::mirrorop::leak_worst {{tt 27 1e-13} {ff 85 -2e-12} {ss 85 1e-12}}] \
        [::mirrorop::leak_worst {{ss 85 1e-12} {ff 85 -2e-12} {tt 27 1e-13}}] \
        [::mirrorop::leak_worst {{tt 27 3e-12} {ff 85 -2e-12}}]
} -result {{ff 85 -2e-12 1} {ff 85 -2e-12 1} {tt 27 3e-12 1}}

test top-leak-2 {leakage just past 10 pA fails, either sign} -body {
    list [lindex [::mirrorop::leak_worst {{ff 85 10.1e-12}}] 3] \
        [lindex [::mirrorop::leak_worst {{ff 85 -10.1e-12}}] 3] \
        [lindex [::mirrorop::leak_worst {{ff 85 9.9e-12}}] 3]
} -result {0 0 1}

test top-leak-3 {no points or a garbled figure are refused} -body {
    list [catch {::mirrorop::leak_worst {}}] [catch {::mirrorop::leak_worst {{ff 85 x}}}]
} -result {1 1}

# ---- operating point, tt 27 C -----------------------------------------------

set folder [file join $work op_tt_27]
::mirrorop::prepare $folder mirror_op tt 27 $netlist
set figs [::mirrorop::figures [::mirrorop::run $folder mirror_op]]
foreach name {dvin_32 vs_32 vg_32 a_32 a_0 a_63 iq_32 ivg2c_32 imo_32 ik_32 ild_32 ilp_32 iln_32 iota_32 lsb_32} {
    puts [format "mirror_op tt 27: %-9s = %.6g" $name [dict get $figs $name]]
}
foreach row [::mirrorop::code_ratios $figs tt 27] {
    puts [format "mirror_op tt 27: code %2d A/A(32) = %.5f, sizing %.5f, miss %+.4f" {*}$row]
}

test top-op-1 {the operating point holds every limit} -body {
    ::mirrorop::check $figs tt 27
} -result {}

test top-op-2 {G stays at its level for the point and IN at VC at every code} -body {
    set out {}
    foreach code {32 0 63} {
        lappend out [expr {abs([dict get $figs dvin_$code]) < 1e-3 && [dict get $figs vg_$code] > 0.3 && [dict get $figs vg_$code] < 0.8}]
    }
    set out
} -result {1 1 1}

test top-op-3 {the ladder carries its copy of IBIAS, and the step equals the package's} -body {
    set il [dict get $figs iln_32]
    list [expr {abs($il / 1e-6 - 1) < 0.02}] \
        [expr {abs([dict get $figs ilp_32] / $il - 1) < 1e-3}] \
        [expr {abs([dict get $figs lsb_32] / [::sizing::trim::lsb tt 27 -il $il] - 1) < 0.01}]
} -result {1 1 1}

test top-op-4 {quiescent current against the branch sum by hand} -body {
    # IBIAS, the OTA's 56 nA of divider and tail, the p diode and the
    # source of the ladder, the keeper at 1.55 times Iin
    set hand [expr {1e-6 + 56e-9 + 2 * 1e-6 + 1.55 * 10e-9}]
    expr {abs([dict get $figs iq_32] / $hand - 1) < 0.05}
} -result 1

test top-op-5 {Mo carries Iin, Io and the keeper's current} -body {
    set io [expr {[dict get $figs a_32] * 10e-9}]
    expr {abs(([dict get $figs imo_32] - 10e-9 - $io) / [dict get $figs ik_32] - 1) < 0.01}
} -result 1

# ---- clamp leakage ----------------------------------------------------------

set points {}
foreach corner {tt ss ff} {
    foreach temp {-40 27 85} {
        set folder [file join $work clamp_${corner}_$temp]
        ::mirrorop::prepare $folder clamp_leak $corner $temp $netlist
        set out [::mirrorop::run $folder clamp_leak]
        set leak [::mirrorop::figure $out ileak]
        puts [format "clamp_leak %s %3d: ileak = %.4g A, idrain = %.4g A, ibulk = %.4g A" $corner $temp \
            $leak [::mirrorop::figure $out idrain] [::mirrorop::figure $out ibulk]]
        lappend points [list $corner $temp $leak]
    }
}

test top-clamp-1 {clamp leakage at V(IN) = VC within 10 pA at the nine points} -body {
    lindex [::mirrorop::leak_worst $points] 3
} -result 1

finish
