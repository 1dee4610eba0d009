# ------------------------------------------------------------------------
# tests/lib_trim_bench.test
# Trim bench's Tcl, and runs on a behavioural stand-in
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root benches trim.tcl]

set work [file join $root build trim_bench_test]
file delete -force $work
file mkdir $work
set cases   [file join $root tests cases]
set header  [file join $cases trim_bench_header.sp]
set standin [file join $cases trim_bench_standin.sp]

# stand-in defaults, as in its .param lines
set k0   31.6
set step 0.0125

# ---- helpers ----------------------------------------------------------------

proc readfile {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc writefile {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# relative difference within TOL
proc near {got want tol} {
    expr {abs($got - $want) <= $tol*abs($want)}
}

# stand-in gain at code K
proc hand_gain {k k0 step} {
    expr {exp(($k - $k0)*$step)}
}

# the stand-in with PARAMS (name value ...) as NAME.sp in the work folder
# Its .param lines come after the stand-in's own, so they win.
proc variant {name {params {}}} {
    set text ".include $::standin\n"
    foreach {p v} $params { append text ".param $p=$v\n" }
    writefile [file join $::work $name.sp] $text
}

# ngspice on the trim deck and the stand-in with PARAMS, in folder NAME
proc launch {name {params {}}} {
    set folder [file join $::work $name]
    ::trimbench::prepare $folder $::header [variant $name $params] ""
    ::trimbench::start $folder
}

# wrdata table NAME of the columns NAMES and VALUES
proc optable {name names values} {
    writefile [file join $::work $name.txt] " [join $names "  "]\n [join $values "  "]\n"
}

# the hand table trim_bench_op.txt without COLUMN, or with VALUE in it
proc optable_edit {name column {value ""}} {
    lassign [split [string trim [readfile [file join $::cases trim_bench_op.txt]]] \n] names values
    set at [lsearch -exact $names $column]
    if {$at < 0} { error "no column $column in trim_bench_op.txt" }
    if {$value eq ""} {
        optable $name [lreplace $names $at $at] [lreplace $values $at $at]
    } else {
        optable $name $names [lreplace $values $at $at $value]
    }
}

# ---- code lines -------------------------------------------------------------

proc alters {levels} {
    set text ""
    foreach b {0 1 2 3 4 5} level $levels { append text "alter vt$b dc = $level\n" }
    return $text
}

test code-lines-ends "codes 0, 1, 32 and 63, T0 the least significant bit" -body {
    list [expr {[::trimbench::code_lines 0]  eq [alters {0 0 0 0 0 0}]}] \
        [expr {[::trimbench::code_lines 1]  eq [alters {3.3 0 0 0 0 0}]}] \
        [expr {[::trimbench::code_lines 32] eq [alters {0 0 0 0 0 3.3}]}] \
        [expr {[::trimbench::code_lines 63] eq [alters {3.3 3.3 3.3 3.3 3.3 3.3}]}]
} -result {1 1 1 1}

test code-lines-mixed "code 37 sets T0, T2 and T5" -body {
    expr {[::trimbench::code_lines 37] eq [alters {3.3 0 3.3 0 0 3.3}]}
} -result 1

foreach {name code} {below -1 above 64 fraction 1.5 word x empty ""} {
    test code-lines-$name "code '$code' fails" -body {
        ::trimbench::code_lines $code
    } -returnCodes error -result "trim: code '$code' is not in 0..63"
}

# ---- nodesets ---------------------------------------------------------------

test nodesets-kept "nodes kept and left out, values at 12 digits" -body {
    ::trimbench::nodesets [file join $cases trim_bench_op.txt]
} -result [join {
    ".nodeset v(ibias)=1"
    ".nodeset v(in)=1.2"
    ".nodeset v(s)=0.7"
    ".nodeset v(xdut.g)=1.23456789012"
    ".nodeset v(xdut.net3b)=2.2"
    ".nodeset v(xdut.net7)=-0.0025"
    ".nodeset v(xdut.vg2)=1.19"
    ".nodeset v(xdut.x_select.t3)=1.65"
    ""} \n]

test nodesets-missing-file "a missing table fails" -body {
    ::trimbench::nodesets [file join $work no_such_op.txt]
} -returnCodes error -match glob -result "trim: no operating point table *no_such_op.txt"

test nodesets-empty "an empty table fails" -body {
    ::trimbench::nodesets [writefile [file join $work op_empty.txt] ""]
} -returnCodes error -match glob -result "trim: *op_empty.txt holds 0 lines, not a header and one row"

test nodesets-two-rows "two rows fail" -body {
    ::trimbench::nodesets [file join $cases trim_bench_op_rows.txt]
} -returnCodes error -match glob -result "trim: *holds 3 lines, not a header and one row"

test nodesets-header-only "a header without its row fails" -body {
    set names [lindex [split [readfile [file join $cases trim_bench_op.txt]] \n] 0]
    ::trimbench::nodesets [writefile [file join $work op_header.txt] "$names\n"]
} -returnCodes error -match glob -result "trim: *holds 1 lines, not a header and one row"

test nodesets-more-names "eleven names against ten values fail" -body {
    ::trimbench::nodesets [file join $cases trim_bench_op_names.txt]
} -returnCodes error -match glob -result "trim: *: 11 names against 10 values"

test nodesets-more-values "ten names against eleven values fail" -body {
    ::trimbench::nodesets [file join $cases trim_bench_op_values.txt]
} -returnCodes error -match glob -result "trim: *: 10 names against 11 values"

test nodesets-nan "a nan value fails" -body {
    ::trimbench::nodesets [file join $cases trim_bench_op_nan.txt]
} -returnCodes error -match glob -result "trim: *: 'xdut.net7' is 'nan'"

test nodesets-garbled "a garbled value fails, on a left-out node too" -body {
    set out {}
    foreach {column value} {xdut.net7 1.2V vdd#branch -} {
        optable_edit op_garbled $column $value
        catch {::trimbench::nodesets [file join $work op_garbled.txt]} err
        lappend out [string match "trim: *: '$column' is '$value'" $err]
    }
    set out
} -result {1 1}

foreach need {in s xdut.g xdut.vg2} {
    test nodesets-lacks-$need "a table without $need fails" -body {
        optable_edit op_lacks $need
        ::trimbench::nodesets [file join $work op_lacks.txt]
    } -returnCodes error -match glob -result "trim: *op_lacks.txt has no node $need"
}

test nodesets-ten-names "ten names pass, nine fail" -body {
    set names  {in s xdut.g xdut.vg2 vdd vss vc out ibias xdut.net7}
    set values {1.2 0.7 1.23 1.19 3.3 0 1.2 1.2 1 -0.0025}
    optable op_ten $names $values
    optable op_nine [lrange $names 0 8] [lrange $values 0 8]
    set kept [regexp -all -line {^\.nodeset} [::trimbench::nodesets [file join $work op_ten.txt]]]
    catch {::trimbench::nodesets [file join $work op_nine.txt]} err
    list $kept $err
} -match glob -result {6 {trim: *op_nine.txt holds 9 nodes, too few for the mirror}}

test nodesets-large "1000 V passes, 1000.1 V of either sign fails" -body {
    set out {}
    foreach value {1000 1000.1 -1000.1} {
        optable_edit op_large xdut.net7 $value
        lappend out [catch {::trimbench::nodesets [file join $work op_large.txt]}]
    }
    set out
} -result {0 1 1}

# ---- fixture ----------------------------------------------------------------

# ::trimbench::fixture on TEXT as mirror_fixture.inc in a scratch folder,
# or on no fixture where TEXT is empty
proc fixture_from {text} {
    set folder [file join $::work fixture]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} { writefile [file join $folder mirror_fixture.inc] $text }
    set saved $::trimbench::here
    set ::trimbench::here $folder
    set status [catch {::trimbench::fixture} result]
    set ::trimbench::here $saved
    return -code $status $result
}

set fixture_text [readfile [file join $root benches mirror_fixture.inc]]
set tied_line {Xdut  VDD VSS IN OUT VC VG2C IBIAS S S VSS VSS VSS VSS VSS VDD mirror}

test fixture-cell "one Xdut line on T0..T5, six VT sources, VT5 at vdd" -body {
    set text [::trimbench::fixture]
    set cells [regexp -all -inline -line {^Xdut .*$} $text]
    set sources [regexp -all -inline -line {^VT[0-9] .*$} $text]
    list [llength $cells] [lrange [lindex $cells 0] 10 end] $sources
} -result [list 1 {T0 T1 T2 T3 T4 T5 mirror} [list \
    "VT0   T0   0   dc 0" "VT1   T1   0   dc 0" "VT2   T2   0   dc 0" \
    "VT3   T3   0   dc 0" "VT4   T4   0   dc 0" "VT5   T5   0   dc {vdd}"]]

test fixture-rest "the rest of the fixture is left as it is" -body {
    set text [::trimbench::fixture]
    set text [regsub -all -line {^VT[0-9] .*\n} $text ""]
    set text [string map {{T0 T1 T2 T3 T4 T5 mirror} {VSS VSS VSS VSS VSS VDD mirror}} $text]
    list [string first $tied_line $fixture_text] [expr {$text eq $fixture_text}]
} -match glob -result {[0-9]* 1}

test fixture-copy "a copy of the real fixture gives the same text" -body {
    expr {[fixture_from $fixture_text] eq [::trimbench::fixture]}
} -result 1

test fixture-no-cell "a fixture without the tied cell line fails" -body {
    fixture_from [string map [list $tied_line ""] $fixture_text]
} -returnCodes error -match glob -result "trim: *mirror_fixture.inc has 0 cell lines with code 32 tied, not one"

test fixture-other-code "a cell tied at code 0 fails" -body {
    fixture_from [string map [list "VSS VDD mirror" "VSS VSS mirror"] $fixture_text]
} -returnCodes error -match glob -result "trim: *has 0 cell lines with code 32 tied, not one"

test fixture-two-cells "two tied cell lines fail" -body {
    fixture_from [string map [list $tied_line "$tied_line\n$tied_line"] $fixture_text]
} -returnCodes error -match glob -result "trim: *has 2 cell lines with code 32 tied, not one"

test fixture-missing "a missing fixture fails" -body {
    fixture_from ""
} -returnCodes error -match glob -result "trim: cannot read *mirror_fixture.inc"

test fixture-here "the bench's folder is restored" -body {
    expr {$::trimbench::here eq [file join $root benches]}
} -result 1

# ---- printed values ---------------------------------------------------------

test value-once "a figure printed once is read" -body {
    ::trimbench::value "ngspice 7 -> print tb_vin\ntb_vin = 1.200000000000e+00\ntb_vs = 7e-01\n" tb_vin
} -result 1.200000000000e+00

test value-limit "1e30 is read, 1.1e30 and inf fail" -body {
    list [::trimbench::value "tb_io = 1e30\n" tb_io] \
        [catch {::trimbench::value "tb_io = 1.1e30\n" tb_io}] \
        [catch {::trimbench::value "tb_io = -inf\n" tb_io}]
} -result {1e30 1 1}

test value-twice "a figure printed twice fails" -body {
    ::trimbench::value "tb_vin = 1.2\ntb_vin = 1.2\n" tb_vin
} -returnCodes error -result "trim: 'tb_vin' is printed 2 times, not once"

test value-missing "a missing figure fails, a longer name is not it" -body {
    ::trimbench::value "tb_vin2 = 1.2\nx tb_vin = 1.2\n" tb_vin
} -returnCodes error -result "trim: 'tb_vin' is printed 0 times, not once"

test value-nan "a nan figure fails" -body {
    ::trimbench::value "tb_vs = nan\n" tb_vs
} -returnCodes error -result "trim: 'tb_vs = nan' is not a number"

test value-garbled "a garbled figure fails" -body {
    ::trimbench::value "tb_vs = 0.7V\n" tb_vs
} -returnCodes error -result "trim: 'tb_vs = 0.7V' is not a number"

test value-unit "a figure with a unit word is not read" -body {
    ::trimbench::value "tb_vs = 0.7 V\n" tb_vs
} -returnCodes error -result "trim: 'tb_vs' is printed 0 times, not once"

# ---- environment ------------------------------------------------------------

test need-env "a set variable is read, an unset or empty one fails" -body {
    set ::env(TRIM_BENCH_TEST) /tmp/x
    set out [::trimbench::need_env TRIM_BENCH_TEST]
    set ::env(TRIM_BENCH_TEST) ""
    lappend out [catch {::trimbench::need_env TRIM_BENCH_TEST} err] $err
    unset ::env(TRIM_BENCH_TEST)
    lappend out [catch {::trimbench::need_env TRIM_BENCH_TEST} err] $err
} -result {/tmp/x 1 {trim: TRIM_BENCH_TEST is not set} 1 {trim: TRIM_BENCH_TEST is not set}}

test prepare-missing "a missing header or netlist fails" -body {
    set out {}
    foreach pair [list [list $work/no_header.sp $standin] [list $header $work/no_netlist.sp]] {
        catch {::trimbench::prepare $work/prepare {*}$pair ""} err
        lappend out [string match "trim: no file *no_*.sp" $err]
    }
    set out
} -result {1 1}

# ---- one point --------------------------------------------------------------

# The stand-in holds IN at VC + sb_vos and S at sb_vs, so each check of a
# point is met or missed by a set margin.

test point-gain "code 5: a, Io, V(IN) and V(S) by hand" -body {
    launch point_gain
    set p [::trimbench::point 5]
    list [near [dict get $p a] [hand_gain 5 $k0 $step] 1e-6] \
        [near [dict get $p io] [expr {1e-8*[hand_gain 5 $k0 $step]}] 1e-6] \
        [dict get $p vin] [dict get $p vs]
} -cleanup {
    ::trimbench::stop
} -result {1 1 1.200000000000e+00 7.000000000000e-01}

test point-in-limit "IN 9.9 mV from VC passes, 10.1 mV fails, both signs" -body {
    launch point_in
    set out {}
    foreach offset {0.0099 0.0101 -0.0099 -0.0101} {
        ::trimbench::send "alter v.xdut.vos dc = $offset"
        lappend out [catch {::trimbench::point 7} err]
    }
    lappend out $err
} -cleanup {
    ::trimbench::stop
} -match glob -result {0 1 0 1 {trim: code 7: not the mirror's operating point: V(IN) 1.1899* V, *}}

test point-s-low "V(S) 1 mV above 0 passes, at 0 or below fails" -body {
    launch point_s_low
    set out {}
    foreach level {0.001 0 -0.001} {
        ::trimbench::send "alter v.xdut.vs dc = $level"
        lappend out [catch {::trimbench::point 40}]
    }
    set out
} -cleanup {
    ::trimbench::stop
} -result {0 1 1}

test point-s-high "V(S) 1 mV below IN passes, at IN or above fails" -body {
    launch point_s_high
    set out {}
    foreach level {1.199 1.2 1.201} {
        ::trimbench::send "alter v.xdut.vs dc = $level"
        lappend out [catch {::trimbench::point 40}]
    }
    set out
} -cleanup {
    ::trimbench::stop
} -result {0 1 1}

test point-io "a reversed or zero Io fails" -body {
    set out {}
    foreach sign {-1 0} {
        launch point_io$sign [list sb_sign $sign]
        lappend out [catch {::trimbench::point 32} err] \
            [string match "trim: code 32: not the mirror's operating point: *" $err]
        ::trimbench::stop
    }
    set out
} -cleanup {
    ::trimbench::stop
} -result {1 1 1 1}

# log10(Iin) moved by 2e-10 is 4.6e-10 of Iin, by 1e-9 it is 2.3e-9
test point-iin "Iin 4.6e-10 off passes, 2.3e-9 off fails" -body {
    launch point_iin
    ::trimbench::send "alter vlga dc = -8.0000000002"
    set ok [dict exists [::trimbench::point 3] a]
    ::trimbench::send "alter vlga dc = -8.000000001"
    catch {::trimbench::point 3} err
    list $ok $err
} -cleanup {
    ::trimbench::stop
} -match glob -result {1 {trim: code 3: Iin is 9.99999997* A, not 1e-8 A}}

# ---- ngspice pipe -----------------------------------------------------------

# Every command is echoed behind the prompt, so the count of lines is
# measured first. A command cut short leaves the rest of its output in the
# pipe, so each limit gets its own ngspice.
proc lines_of {command} {
    llength [split [string trimright [::trimbench::send $command] \n] \n]
}

proc send_limited {name command limit} {
    launch $name
    set saved $::trimbench::lines_max
    set ::trimbench::lines_max $limit
    set status [catch {::trimbench::send $command} result]
    set ::trimbench::lines_max $saved
    ::trimbench::stop
    list $status $result
}

test send-lines-exact "a command printing exactly lines_max lines is read" -body {
    launch send_count
    set count [lines_of "echo a\necho b"]
    ::trimbench::stop
    lassign [send_limited send_exact "echo a\necho b" $count] status text
    if {$status} { return $text }
    expr {[llength [split [string trimright $text \n] \n]] == $count}
} -cleanup {
    ::trimbench::stop
} -result 1

test send-lines-over "one line over lines_max fails" -body {
    launch send_count
    set count [lines_of "echo a\necho b"]
    ::trimbench::stop
    lassign [send_limited send_over "echo a\necho b" [expr {$count - 1}]] status text
    list $status [expr {$text eq "trim: ngspice printed more than [expr {$count - 1}] lines for 'echo a'"}]
} -cleanup {
    ::trimbench::stop
} -result {1 1}

test send-ended "ngspice that quits fails the command, then every later one" -body {
    launch send_ended
    catch {::trimbench::send quit} first
    catch {::trimbench::send "echo a"} second
    list [string match "trim: ngspice ended in *send_ended during 'quit':*" $first] \
        $::trimbench::chan $second
} -cleanup {
    ::trimbench::stop
} -result {1 {} {trim: ngspice is not running}}

test start-deck "a netlist without the cell does not load" -body {
    set empty [writefile [file join $work empty.sp] "* no mirror\n"]
    ::trimbench::prepare [file join $work start_deck] $header $empty ""
    ::trimbench::start [file join $work start_deck]
} -cleanup {
    ::trimbench::stop
} -returnCodes error -match glob -result "trim: the deck in *start_deck does not load: *unknown subckt*"

# ---- run on the stand-in ----------------------------------------------------

# A(32) = exp(0.4 step) lies nearer to 1 than A(31) = exp(-0.6 step), so the
# search brackets 31 and 32 after 0, 63, 32, 16, 24, 28, 30, 31 and keeps 32.
test run-code32 "code 32, agreed, unsaturated, err_pct by hand" -body {
    set r [::trimbench::run [file join $work run_code32] $header $standin]
    list [dict get $r code] [dict get $r agree] [dict get $r saturated] \
        [dict get $r best_code] [dict get $r trials] [dict get $r fallbacks] \
        [expr {abs([dict get $r err_pct] - 100*(exp(0.4*$step) - 1)) < 1e-6}] \
        [expr {abs([dict get $r best_err_pct] - [dict get $r err_pct]) < 1e-12}] \
        [near [dict get $r a_code0] [hand_gain 0 $k0 $step] 1e-6] \
        [near [dict get $r a_code63] [hand_gain 63 $k0 $step] 1e-6]
} -cleanup {
    ::trimbench::stop
} -result {32 1 0 32 8 0 1 1 1 1}

test run-table "every code of the sweep table and trim_codes.txt by hand" -body {
    set folder [file join $work run_table]
    set r [::trimbench::run $folder $header $standin]
    set bad {}
    for {set k 0} {$k < 64} {incr k} {
        if {![near [dict get $r table $k] [hand_gain $k $k0 $step] 1e-6]} { lappend bad $k }
    }
    set rows [split [string trim [readfile [file join $folder trim_codes.txt]]] \n]
    list [dict size [dict get $r table]] $bad [llength $rows] [lindex $rows 0] [lrange [lindex $rows 33] 0 0]
} -cleanup {
    ::trimbench::stop
} -result {64 {} 65 {code gain vin vs} 32}

test run-code31 "a crossing at 31.4 keeps code 31" -body {
    set r [::trimbench::run [file join $work run_code31] $header [variant run_code31 {sb_k0 31.4}]]
    list [dict get $r code] [dict get $r agree] [dict get $r saturated] \
        [expr {abs([dict get $r err_pct] - 100*(1 - exp(-0.4*$step))) < 1e-6}]
} -cleanup {
    ::trimbench::stop
} -result {31 1 0 1}

test run-low "A below 1 at every code saturates at 63" -body {
    set r [::trimbench::run [file join $work run_low] $header [variant run_low {sb_k0 70}]]
    list [dict get $r code] [dict get $r saturated] [dict get $r agree] [dict get $r trials] \
        [expr {abs([dict get $r err_pct] - 100*(1 - exp(-7*$step))) < 1e-6}]
} -cleanup {
    ::trimbench::stop
} -result {63 1 1 2 1}

test run-high "A above 1 at every code saturates at 0" -body {
    set r [::trimbench::run [file join $work run_high] $header [variant run_high {sb_k0 -10}]]
    list [dict get $r code] [dict get $r saturated] [dict get $r agree] \
        [expr {abs([dict get $r err_pct] - 100*(exp(10*$step) - 1)) < 1e-6}]
} -cleanup {
    ::trimbench::stop
} -result {0 1 1 1}

test run-false-point "IN held 0.5 V above VC fails as a false operating point" -body {
    ::trimbench::run [file join $work run_false] $header [variant run_false {sb_vos 0.5}]
} -cleanup {
    ::trimbench::stop
} -returnCodes error -match glob -result "trim: code 0: not the mirror's operating point: V(IN) 1.7* V, *"

# ---- command ----------------------------------------------------------------

set figures {err_pct agree code saturated best_code best_err_pct a_code0 a_code63 trials fallbacks sweep_s search_s run_s}

# benches/trim.tcl as signoff starts it, with the SIGNOFF_ variables of
# SETTINGS (name value ...); the exit code and the output
proc command {settings} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $settings
    set status [catch {exec tclsh [file join $::root benches trim.tcl] 2>@1} out options]
    regsub {\nchild process exited abnormally$} $out "" out
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set rc 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "trim.tcl did not run: $out" }
        set rc [lindex $code 2]
    }
    list $rc $out
}

test command-figures "the figures, each once and in order, exit 0" -body {
    lassign [command [list SIGNOFF_DIR [file join $work command] \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $standin]] rc out
    set names {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "stray line '$line'" }
        lappend names $name
        if {$name eq "code"} { set code $value }
    }
    list $rc [expr {$names eq $figures}] $code
} -result {0 1 32}

test command-no-netlist "an unset SIGNOFF_NETLIST exits 1 with its name" -body {
    command [list SIGNOFF_DIR [file join $work command_bad] SIGNOFF_HEADER $header]
} -result {1 {trim: SIGNOFF_NETLIST is not set}}

test command-false-point "a false operating point exits 1 and prints no figure" -body {
    lassign [command [list SIGNOFF_DIR [file join $work command_false] \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST [variant command_false {sb_vos 0.5}]]] rc out
    list $rc [regexp -line {^\w+ = } $out] [string match "trim: code 0: not the mirror's*" $out]
} -result {1 0 1}

finish
