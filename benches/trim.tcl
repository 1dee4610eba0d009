# ------------------------------------------------------------------------
# benches/trim.tcl
# Trim sweep and search on the mirror, one sample
# ------------------------------------------------------------------------

namespace eval ::trimbench {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable codes   64
    variable bits    6
    variable vdd     3.3
    variable vc      1.2
    variable iin     1e-8
    variable tol_in  0.01
    variable marker  __trim_done__

    # lines read for one command, the op's convergence notes included
    variable lines_max 200000

    # the pipe of the running ngspice and its folder
    variable chan    ""
    variable folder  ""
    variable notes   0
}

source [file join $::trimbench::here trim_select.tcl]
source [file join $::trimbench::root sizing trim_search.tcl]

proc ::trimbench::fail {msg} {
    return -code error "trim: $msg"
}

# ---- run folder -------------------------------------------------------------

proc ::trimbench::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# deck, fixture, kit's .spiceinit and the header of HEADER and NETLIST in
# FOLDER; NODESETS is the text of trim_nodeset.inc
proc ::trimbench::prepare {folder header netlist nodesets} {
    variable here
    foreach path [list $header $netlist] {
        if {![file isfile $path]} { fail "no file $path" }
    }
    file mkdir $folder
    file copy -force [file join [::trimsel::kitdir] .spiceinit] [file join $folder .spiceinit]
    file copy -force [file join $here trim.sp] [file join $folder trim.sp]
    set fh [open [file join $folder mirror_fixture.inc] w]
    puts -nonewline $fh [fixture]
    close $fh
    set fh [open [file join $folder trim_header.sp] w]
    puts $fh ".include [file normalize $header]"
    puts $fh ".include [file normalize $netlist]"
    close $fh
    set fh [open [file join $folder trim_nodeset.inc] w]
    puts -nonewline $fh $nodesets
    close $fh
}

# the mirror's fixture with the code bits on sources that alter can set
# The other benches keep the bits tied to VSS and VDD: with sources there,
# tune6 at tt, -40 C no longer converged.
proc ::trimbench::fixture {} {
    variable here
    set path [file join $here mirror_fixture.inc]
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set text [read $fh]
    close $fh
    set tied {VSS VSS VSS VSS VSS VDD mirror}
    set lines [regexp -all -inline -line "^Xdut .* $tied\\s*\$" $text]
    if {[llength $lines] != 1} { fail "$path has [llength $lines] cell lines with code 32 tied, not one" }
    set line [lindex $lines 0]
    set sources ""
    for {set b 0} {$b < 6} {incr b} {
        append sources [format "VT%d   T%d   0   dc %s\n" $b $b [expr {$b == 5 ? "{vdd}" : 0}]]
    }
    set cell [string map [list $tied {T0 T1 T2 T3 T4 T5 mirror}] $line]
    return [string map [list $line "$sources$cell"] $text]
}

# ---- ngspice pipe -----------------------------------------------------------

proc ::trimbench::start {dir} {
    variable chan
    variable folder
    set ::env(PDK) ihp-sg13g2
    set folder $dir
    set here [pwd]
    cd $dir
    set status [catch {open "|ngspice -p trim.sp 2>@1" r+} result]
    cd $here
    if {$status} { fail "ngspice does not start in $folder: $result" }
    set chan $result
    fconfigure $chan -buffering line -translation lf
    set text [send "set num_threads=1\nset numdgt=12"]
    set bad [::trimsel::failures $text]
    if {[llength $bad]} { fail "the deck in $folder does not load: [join [lrange $bad 0 2] {; }]" }
}

# output of the commands TEXT, up to the marker echoed after them
proc ::trimbench::send {text} {
    variable chan
    variable marker
    variable lines_max
    variable folder
    if {$chan eq ""} { fail "ngspice is not running" }
    puts $chan $text
    puts $chan "echo $marker"
    flush $chan
    set out ""
    for {set n 0} {$n <= $lines_max} {incr n} {
        if {[gets $chan line] < 0} {
            set tail [join [lrange [split $out \n] end-10 end] "\n"]
            catch {close $chan}
            set chan ""
            fail "ngspice ended in $folder during '[lindex [split $text \n] 0]':\n$tail"
        }
        if {$line eq $marker} { return $out }
        append out $line \n
    }
    fail "ngspice printed more than $lines_max lines for '[lindex [split $text \n] 0]'"
}

proc ::trimbench::stop {} {
    variable chan
    if {$chan eq ""} return
    catch {puts $chan quit; flush $chan}
    catch {close $chan}
    set chan ""
}

# ---- nodesets ---------------------------------------------------------------

# .nodeset lines from wrdata's table at PATH (names, then one row)
# Device-internal nodes, branch currents and the nodes that a source
# holds are left out, and so are the selector's inverter outputs, which
# swap between 0 and VDD with the code.
proc ::trimbench::nodesets {path} {
    if {![file isfile $path]} { fail "no operating point table $path" }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] != 2} { fail "$path holds [llength $lines] lines, not a header and one row" }
    lassign $lines names values
    if {[llength $names] != [llength $values]} {
        fail "$path: [llength $names] names against [llength $values] values"
    }
    if {[llength $names] < 10} { fail "$path holds [llength $names] nodes, too few for the mirror" }
    set held {vdd vss vc out t tn g2a g2b lga lgb vg2c lg t0 t1 t2 t3 t4 t5}
    set out ""
    set kept 0
    foreach name $names value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
            fail "$path: '$name' is '$value'"
        }
        if {[string match n.* $name] || [string match *#* $name]} continue
        if {$name in $held || [regexp {\.t[0-9]+b$} $name]} continue
        append out ".nodeset v($name)=[format %.12g $value]\n"
        incr kept
    }
    foreach need {in s xdut.g xdut.vg2} {
        if {![regexp -line "^\\.nodeset v\\([string map {. \\.} $need]\\)=" $out]} {
            fail "$path has no node $need"
        }
    }
    return $out
}

# ---- one code ---------------------------------------------------------------

# alter lines for code K, T0 the least significant bit
proc ::trimbench::code_lines {k} {
    variable codes
    variable bits
    variable vdd
    if {![regexp {^(0|[1-9][0-9]?)$} $k] || $k >= $codes} {
        fail "code '$k' is not in 0..[expr {$codes - 1}]"
    }
    set text ""
    for {set b 0} {$b < $bits} {incr b} {
        set level [expr {(($k >> $b) & 1) ? $vdd : 0}]
        append text "alter vt$b dc = $level\n"
    }
    return $text
}

# "name = number" once in TEXT
proc ::trimbench::value {text name} {
    set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} {
        fail "'$name' is printed [expr {[llength $hits] / 2}] times, not once"
    }
    set v [lindex $hits 1]
    if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
        fail "'$name = $v' is not a number"
    }
    return $v
}

# operating point at code K: dict of a, io, vin, vs
# A point whose IN is not held at VC, whose S lies outside 0 to V(IN) or
# whose Io is not positive is the loop's false solution and fails.
proc ::trimbench::point {k} {
    variable vc
    variable iin
    variable tol_in
    variable notes
    set text [send "[code_lines $k]op\nlet tb_vin = v(in)\nlet tb_vs = v(s)\nlet tb_io = -i(vout)\nlet tb_iin = exp(2.302585092994046*v(lg))\nprint tb_vin tb_vs tb_io tb_iin"]
    set bad [::trimsel::failures $text]
    if {[llength $bad]} { fail "code $k: [join [lrange $bad 0 2] {; }]" }
    incr notes [regexp -all -line {^Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)} $text]
    set vin [value $text tb_vin]
    set vs  [value $text tb_vs]
    set io  [value $text tb_io]
    set i   [value $text tb_iin]
    if {abs($i / $iin - 1) > 1e-9} { fail "code $k: Iin is $i A, not $iin A" }
    if {abs($vin - $vc) > $tol_in || $vs <= 0 || $vs >= $vin || $io <= 0} {
        fail "code $k: not the mirror's operating point: V(IN) $vin V, V(S) $vs V, Io $io A"
    }
    return [dict create a [expr {$io / $i}] io $io vin $vin vs $vs]
}

proc ::trimbench::gain {k} {
    dict get [point $k] a
}

# ---- run --------------------------------------------------------------------

# one sample in FOLDER; a dict of the figures, the sweep table and seconds
proc ::trimbench::run {folder header netlist} {
    variable codes
    variable notes
    set notes 0
    set start [clock milliseconds]

    # operating point at code 32 for the nodesets
    prepare $folder $header $netlist ""
    start $folder
    set text [send "op\nset wr_vecnames\nset wr_singlescale\nwrdata trim_op.txt all"]
    stop
    set bad [::trimsel::failures $text]
    if {[llength $bad]} { fail "the first operating point: [join [lrange $bad 0 2] {; }]" }
    set sets [nodesets [file join $folder trim_op.txt]]

    # sweep and search in one ngspice, so that both see one sample
    # A code that Newton does not solve from the node sets goes straight to
    # ngspice's transient op. Gmin and source stepping are switched off,
    # because at such codes they failed after about 30 s and left the
    # transient op to fail too, while alone it converged in under 1 s.
    prepare $folder $header $netlist $sets
    start $folder
    send "option gminsteps=0 srcsteps=0"
    set swept [clock milliseconds]
    set table [dict create]
    set rows {}
    for {set k 0} {$k < $codes} {incr k} {
        set p [point $k]
        dict set table $k [dict get $p a]
        lappend rows [list $k [dict get $p a] [dict get $p vin] [dict get $p vs]]
    }
    set searched [clock milliseconds]
    set found [::trim::search ::trimbench::gain]
    set done [clock milliseconds]
    stop

    set best [::trim::best $table]
    set fh [open [file join $folder trim_codes.txt] w]
    puts $fh "code gain vin vs"
    foreach row $rows { puts $fh [join $row " "] }
    close $fh

    return [dict create \
        err_pct      [dict get $found error_pct] \
        agree        [::trim::agree $found $best] \
        code         [dict get $found code] \
        saturated    [dict get $found saturated] \
        best_code    [dict get $best code] \
        best_err_pct [dict get $best error_pct] \
        a_code0      [dict get $table 0] \
        a_code63     [dict get $table [expr {$codes - 1}]] \
        trials       [llength [dict get $found trials]] \
        fallbacks    $notes \
        sweep_s      [expr {($searched - $swept) / 1000.0}] \
        search_s     [expr {($done - $searched) / 1000.0}] \
        run_s        [expr {($done - $start) / 1000.0}] \
        table        $table]
}

# ---- command ----------------------------------------------------------------

# signoff's command bench: the figures as "name = number", exit 1 on error
proc ::trimbench::main {} {
    if {[catch {
        set folder  [need_env SIGNOFF_DIR]
        set header  [need_env SIGNOFF_HEADER]
        set netlist [need_env SIGNOFF_NETLIST]
        set result  [run $folder $header $netlist]
    } err]} {
        stop
        puts stderr $err
        exit 1
    }
    foreach name {err_pct agree code saturated best_code best_err_pct a_code0 a_code63 trials fallbacks sweep_s search_s run_s} {
        puts "$name = [dict get $result $name]"
    }
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::trimbench::main
}
