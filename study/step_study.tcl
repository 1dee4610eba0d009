#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# study/step_study.tcl
# Dip of Io on upward Iin steps, mirror variants
# ------------------------------------------------------------------------

namespace eval ::step_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable netlist [file join $root build netlist mirror.spice]
    variable out [file join $root build step_study]

    # edge times of the sweep (s)
    variable edges {1e-9 1e-6 1e-5 1e-4 1e-3 1e-2 3e-2 1e-1 3e-1 1}

    # Each edit is a list of {subckt old new} changes of the mirror's
    # netlist, old being one whole device line ("" adds new before .ends).
    variable edits [dict create \
        boost {{mirror {XMCL VSS VC IN VDD sg13_hv_pmos w=1u l=1u ng=1 m=1}
                       {XMCL G VC IN VDD sg13_hv_pmos w=1u l=1u ng=1 m=1}}} \
        ff20p {{mirror {} {XCFF IN G cap_cmim w=115.4u l=115.4u m=1}}} \
        cg_in {{mirror_ota {XCG G VSS cap_cmim w=81.6u l=81.6u m=1}
                           {XCG G IN cap_cmim w=81.6u l=81.6u m=1}}} \
        mo {{mirror_ota {XMO SO G VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1}
                        {XMO SO G VSS VSS sg13_hv_nmos w=40u l=4u ng=4 m=1}}} \
        vg2 {{mirror {} {XCV VG2 VSS cap_cmim w=36.5u l=36.5u m=1}}} \
        t1 {{mirror_ota {XMT TS PB VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=2}
                        {XMT TS PB VDD VDD sg13_hv_pmos w=3u l=10u ng=1 m=1}}}]

    # variants as lists of edits
    variable variants [dict create \
        base {} boost {boost} ff20p {ff20p} cg_in {cg_in} cg_in_mo {cg_in mo} \
        cg_in_mo_vg2 {cg_in mo vg2} cg_in_mo_vg2_t1 {cg_in mo vg2 t1}]
}
if {[info commands ::ota_study::parse] eq ""} {
    source [file join $::step_study::root study ota_study.tcl]
}

# ---- netlist variants ---------------------------------------------------

# TEXT with the EDITS of one variant applied; every old line must occur
# exactly once in its subckt
proc ::step_study::edit {text edits} {
    foreach edit $edits {
        lassign $edit cell old new
        set lines [split $text \n]
        set start [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
        if {$start < 0} { error "step_study: no subckt $cell in the netlist" }
        set end [lsearch -start $start -regexp $lines {^\.ends\M}]
        if {$end < 0} { error "step_study: subckt $cell has no .ends" }
        if {$old eq ""} {
            set lines [linsert $lines $end $new]
        } else {
            set hits [lsearch -all -exact [lrange $lines $start $end] $old]
            if {[llength $hits] != 1} {
                error "step_study: '$old' occurs [llength $hits] times in $cell"
            }
            lset lines [expr {$start + [lindex $hits 0]}] $new
        }
        set text [join $lines \n]
    }
    return $text
}

# The loop broken at the first stage's output (net GO to G), which every
# loop of a variant with a capacitor between G and IN passes; the bench's
# own probe at SO stays in as a 0 V join.
variable ::step_study::gprobe {
    {mirror_ota {XMP4 G VBP A2 VDD sg13_hv_pmos w=10u l=2u ng=1 m=1}
                {XMP4 GO VBP A2 VDD sg13_hv_pmos w=10u l=2u ng=1 m=1}}
    {mirror_ota {XMN4 G VBN Y2 VSS sg13_hv_nmos w=10u l=2u ng=1 m=1}
                {XMN4 GO VBN Y2 VSS sg13_hv_nmos w=10u l=2u ng=1 m=1}}
    {mirror_ota {} {XGPROBE GO G loop_probe}}
}

proc ::step_study::variant_netlist {name folder {more {}}} {
    variable variants
    variable edits
    variable netlist
    if {![dict exists $variants $name]} { error "step_study: no variant '$name'" }
    if {![file isfile $netlist]} { error "step_study: no netlist $netlist (make netlist first)" }
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set file [file join $folder mirror_$name[expr {[llength $more] ? "_probe" : ""}].spice]
    set fh [open $file w]
    set changes {}
    foreach piece [dict get $variants $name] {
        lappend changes {*}[dict get $edits $piece]
    }
    puts -nonewline $fh [edit $text [concat $changes $more]]
    close $fh
    return $file
}

# ---- decks --------------------------------------------------------------

# the bench DECK in FOLDER with the corner's models and NETLIST after its
# title, its includes made absolute, PARAMS set and EXTRA lines before .end
proc ::step_study::compose {deck folder corner temp netlist params extra} {
    variable root
    set kitdir [::sizing::char::kitdir ihp-sg13g2]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kitdir .spiceinit] [file join $folder .spiceinit]
    set models [file join $kitdir models]
    set cap [dict get {tt typ ss wcs ff bcs} $corner]
    set header [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$corner" \
        ".lib [file join $models cornerMOShv.lib] mos_$corner" \
        ".lib [file join $models cornerRES.lib] res_$cap" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".temp $temp" \
        ".include $netlist"]
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join [file dirname $deck] $name]"
        }
        lappend body $line
    }
    set end [lsearch -regexp $body {^\.end\s*$}]
    if {$end < 0} { error "step_study: $deck has no .end" }
    set tail {}
    dict for {name value} $params { lappend tail ".param $name=$value" }
    set body [linsert $body $end {*}$tail {*}$extra]
    set copy [file join $folder [file tail $deck]]
    set fh [open $copy w]
    puts $fh [join [linsert $body 1 {*}$header] \n]
    close $fh
    return $copy
}

# ---- waveforms ----------------------------------------------------------

# columns of a wrdata file written with wr_singlescale and wr_vecnames, as
# a dict of name to list
proc ::step_study::columns {file} {
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set names [string tolower [lindex $lines 0]]
    if {[llength $lines] < 3 || [llength $names] < 2} {
        error "step_study: $file holds no waveform"
    }
    set cols [dict create]
    foreach name $names { dict set cols $name {} }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "step_study: $file: row '$line' has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "step_study: $file: '$value' is not a number"
            }
            dict lappend cols $name $value
        }
    }
    return $cols
}

# dip of IO below START after T0 in % of START (0 when none), and the time
# IO spends below 99 % of START, crossings interpolated
proc ::step_study::dip {time io start t0} {
    if {[llength $time] != [llength $io] || [llength $time] < 2} {
        error "step_study: time and Io differ in length or are too short"
    }
    if {!($start > 0)} { error "step_study: the start of Io must be positive" }
    set level [expr {0.99*$start}]
    set least Inf
    set below 0.0
    set seen 0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set ta [lindex $time [expr {$i - 1}]]
        set tb [lindex $time $i]
        if {$tb <= $t0} continue
        set seen 1
        set ia [lindex $io [expr {$i - 1}]]
        set ib [lindex $io $i]
        set least [expr {min($least, $ia, $ib)}]
        if {$ia < $level && $ib < $level} {
            set below [expr {$below + $tb - $ta}]
        } elseif {$ia < $level || $ib < $level} {
            set part [expr {($tb - $ta)*(($ia < $level ? $level - $ia : $level - $ib)/abs($ib - $ia))}]
            set below [expr {$below + $part}]
        }
    }
    if {!$seen} { error "step_study: no sample after $t0 s" }
    set pct [expr {max(0.0, 100.0*($start - $least)/$start)}]
    return [list $pct $below]
}

# ---- benches ------------------------------------------------------------

variable ::step_study::step_names {vin_peak_v io_dip_pct io_start io_end}

proc ::step_study::step {variant corner temp case gain trise {extra_params {}}} {
    variable root
    variable out
    variable step_names
    set folder [file join $out step_${variant}_${corner}_${temp}_${case}_${gain}_$trise[join [dict values $extra_params] _]]
    file mkdir $out
    set netlist [variant_netlist $variant $out]
    # Edges past 10 ms get a longer run that ends 10 ms after the edge.
    set params [dict create case $case gain $gain trise $trise]
    if {$trise > 1e-2} {
        set tstop [expr {6e-3 + $trise + 1e-2}]
        dict set params tstop $tstop
        dict set params steps [expr {min(20000, int(ceil($tstop/1e-5)))}]
    }
    set params [dict merge $params $extra_params]
    set extra {
        .control
        setplot $work
        print io_start io_end
        setplot $tran
        set wr_singlescale
        set wr_vecnames
        set numdgt = 12
        wrdata step_wave.txt -vout#branch v(in) v(s) v(xdut.g)
        .endc
    }
    set deck [compose [file join $root benches step.sp] $folder $corner $temp $netlist \
        $params [split [string trim [string map {"        " ""} $extra]] \n]]
    set f [::ota_study::parse [::ota_study::run $deck $folder] $step_names]
    set cols [columns [file join $folder step_wave.txt]]
    set tdel [expr {[dict exists $extra_params tdel] ? [dict get $extra_params tdel] : 6e-3}]
    set time [dict get $cols time]
    lassign [dip $time [dict get $cols -vout#branch] [dict get $f io_start] $tdel] pct below
    dict set f dip_pct $pct
    dict set f below_s $below
    set vs [dict get $cols v(s)]
    set k [lsearch -bisect -real $time $tdel]
    dict set f vs_start [lindex $vs $k]
    dict set f vs_peak [tcl::mathfunc::max {*}[lrange $vs $k end]]
    dict set f vg_start [lindex [dict get $cols v(xdut.g)] $k]
    return $f
}

variable ::step_study::loop_names {fu_hz pm_deg}

proc ::step_study::loop {variant corner temp iin gain {at so}} {
    variable root
    variable out
    variable loop_names
    variable gprobe
    if {$at ni {so g}} { error "step_study: the loop breaks at so or g, not '$at'" }
    set folder [file join $out loop_${variant}_${corner}_${temp}_${iin}_${gain}_$at]
    file mkdir $out
    set netlist [variant_netlist $variant $out [expr {$at eq "g" ? $gprobe : {}}]]
    set deck [compose [file join $root benches loop.sp] $folder $corner $temp $netlist \
        [dict create iin $iin gain $gain] {}]
    if {$at eq "g"} {
        set fh [open $deck]
        set text [read $fh]
        close $fh
        if {[string first "set probe = xprobe\n" $text] < 0} {
            error "step_study: no 'set probe = xprobe' in the loop bench"
        }
        set fh [open $deck w]
        puts -nonewline $fh [string map {"set probe = xprobe\n" "set probe = xdut.x_ota.xgprobe\n"} $text]
        close $fh
    }
    return [::ota_study::parse [::ota_study::run $deck $folder] $loop_names]
}

variable ::step_study::lin_names {err_pct amax amin}

proc ::step_study::lin {variant corner temp gain} {
    variable root
    variable out
    variable lin_names
    set folder [file join $out lin_${variant}_${corner}_${temp}_$gain]
    file mkdir $out
    set netlist [variant_netlist $variant $out]
    set deck [compose [file join $root benches lin.sp] $folder $corner $temp $netlist \
        [dict create gain $gain] {}]
    return [::ota_study::parse [::ota_study::run $deck $folder] $lin_names]
}

# ---- tables -------------------------------------------------------------

proc ::step_study::main {argv} {
    variable edges
    set what [lindex $argv 0]
    switch -- $what {
        edges {
            lassign [lrange $argv 1 end] variant corner temp case gain list
            if {$list ne ""} { set edges [split $list ,] }
            puts [format "| %-7s | %-10s | %-10s | %-12s | %-10s |" trise "dip (%)" "bench (%)" "below 99 %" "V(S) peak"]
            foreach trise $edges {
                set f [step $variant $corner $temp $case $gain $trise]
                puts [format "| %-7s | %-10.5g | %-10.5g | %-12.4g | %-10.4f |" $trise \
                    [dict get $f dip_pct] [dict get $f io_dip_pct] [dict get $f below_s] [dict get $f vs_peak]]
            }
        }
        step {
            lassign [lrange $argv 1 end] variant corner temp case gain trise
            set extra {}
            foreach pair [lrange $argv 7 end] {
                if {![regexp {^([a-z]+)=(\S+)$} $pair -> name value]} {
                    error "step_study: '$pair' is not NAME=VALUE"
                }
                dict set extra $name $value
            }
            set f [step $variant $corner $temp $case $gain $trise $extra]
            dict for {name value} $f { puts "$name = $value" }
        }
        loop {
            lassign [lrange $argv 1 end] variant corner temp iin gain at
            if {$at eq ""} { set at so }
            dict for {name value} [loop $variant $corner $temp $iin $gain $at] { puts "$name = $value" }
        }
        lin {
            lassign [lrange $argv 1 end] variant corner temp gain
            dict for {name value} [lin $variant $corner $temp $gain] { puts "$name = $value" }
        }
        default {
            error "usage: step_study.tcl edges|step VARIANT CORNER TEMP CASE GAIN ?TRISE? | loop VARIANT CORNER TEMP IIN GAIN"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::step_study::main $argv
}
