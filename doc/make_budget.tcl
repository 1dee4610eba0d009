#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# doc/make_budget.tcl
# Writes doc/budget.md from signoff's report.json files
# ------------------------------------------------------------------------
package require json

lassign $argv ci_s ci_cores what
if {![string is double -strict $ci_s] || ![string is integer -strict $ci_cores] || $what eq ""} {
    puts stderr "usage: make_budget.tcl CI_SECONDS CI_CORES WHAT"
    exit 2
}

# configurations, as the Makefile lists them
if {[catch {exec make -s --no-print-directory configs} listed]} {
    puts stderr "make_budget: make configs failed: $listed"
    exit 1
}
set configs [lmap c $listed { file rootname [file tail $c] }]
if {![llength $configs]} { puts stderr "make_budget: make lists no configuration"; exit 1 }

# ---- checks -----------------------------------------------------------------

set checks ""
set total 0.0
foreach name $configs {
    set f build/signoff/$name/report.json
    if {![file exists $f]} { puts stderr "make_budget: $f is missing"; exit 1 }
    set ch [open $f]
    set r [json::json2dict [read $ch]]
    close $ch
    dict for {check d} [dict get $r checks] {
        if {![dict exists $d seconds]} { puts stderr "make_budget: $name/$check has no seconds"; exit 1 }
        set s [dict get $d seconds]
        set total [expr {$total + $s}]
        append checks "| $name | $check | [dict get $d status] | $s |\n"
    }
    append checks "| $name | verdict | [dict get $r verdict] | |\n"
}

# ---- bench runs -------------------------------------------------------------

# A run's seconds run from the writing of its deck to the last write of
# its log; a command bench's, from its command line to its log. Tcl's file
# mtime has whole seconds only, so stat reads them.
set runs ""
foreach name $configs {
    foreach b [lsort [glob -nocomplain -type d build/signoff/$name/spec/*]] {
        set logs [lsort [glob -nocomplain -type f $b/*/run.log]]
        set decks [lmap l $logs { file join [file dirname $l] run.sp }]
        if {[llength $logs] == 0} {
            set logs [lsort [glob -nocomplain -type f $b/*/command.log]]
            set decks [lmap l $logs { file join [file dirname $l] command.log.cmd }]
        }
        set n [llength $logs]
        if {$n == 0} { puts stderr "make_budget: $b holds no run"; exit 1 }
        if {[catch {exec stat -c %.3Y {*}$decks {*}$logs} times]} {
            puts stderr "make_budget: cannot read the times of $b: $times"
            exit 1
        }
        set times [split $times \n]
        set seconds 0.0
        for {set i 0} {$i < $n} {incr i} {
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + $n}]]
            if {![string is double -strict $t0] || ![string is double -strict $t1] || $t1 < $t0} {
                puts stderr "make_budget: bad times of [lindex $logs $i]: $t0 $t1"
                exit 1
            }
            set seconds [expr {$seconds + $t1 - $t0}]
        }
        append runs "| $name | [file tail $b] | $n | [format %.1f $seconds] |\n"
    }
}

# ---- trim run ---------------------------------------------------------------

# the seconds that trim.tcl prints into LOG, as a dict
proc trim_figures {log} {
    if {![file isfile $log]} { puts stderr "make_budget: $log is missing"; exit 1 }
    set ch [open $log]
    set lines [split [read $ch] \n]
    close $ch
    set figures [dict create]
    foreach name {sweep_s search_s run_s} {
        set found [lsearch -all -inline -regexp $lines "^\\s*$name\\s*="]
        if {[llength $found] != 1} {
            puts stderr "make_budget: $log has [llength $found] lines of $name, not one"
            exit 1
        }
        regexp {=(.*)$} [lindex $found 0] -> value
        set value [string trim $value]

        # A decimal pattern and scan, because string is double takes nan,
        # inf and hex, and expr reads 010 as octal.
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g seconds] != 1 || !($seconds < Inf)} {
            puts stderr "make_budget: $log gives $name = '$value', not a finite number of seconds"
            exit 1
        }
        dict set figures $name $seconds
    }
    return $figures
}

set trim_dir build/signoff/mirror/spec/trim
if {![file isdirectory $trim_dir]} { puts stderr "make_budget: $trim_dir is missing"; exit 1 }

set trim_rows ""
foreach {point folder} {"tt, 27 C" tt_temp_27 "ss, -40 C" ss_temp_-40} {
    set dir [file join $trim_dir $folder]
    if {![file isdirectory $dir]} { puts stderr "make_budget: $dir is missing"; exit 1 }
    set f [trim_figures [file join $dir command.log]]
    append trim_rows "| $point | [format %.3f [dict get $f sweep_s]] |\
        [format %.3f [dict get $f search_s]] | [format %.3f [dict get $f run_s]] |\n"
}

set trim_runs [lsort [glob -nocomplain -type d [file join $trim_dir *]]]
set trim_total 0.0
foreach dir $trim_runs {
    set f [trim_figures [file join $dir command.log]]
    set trim_total [expr {$trim_total + [dict get $f run_s]}]
}

# ---- document ---------------------------------------------------------------

puts "# CI budget

Generated by doc/make_budget.tcl from build/signoff/*/report.json. Do not
edit by hand. Run: $what.

## 1. Wall time

The wall time of one \`.ci/run\` on $ci_cores cores was $ci_s s, against the
plan's limit of 3600 s on 2 cores. signoff runs its checks side by side, so
their seconds add up to more than the wall time. The sum of the checks'
seconds was [format %.1f $total] s.

## 2. Checks

The seconds that signoff measured for each check are listed in the
following table. The spec check's seconds are those of all its benches
together.

| configuration | check | status | seconds |
|---|---|---|---|
$checks
## 3. Bench runs

The runs of each bench (corners x points x samples) and the seconds of
all of them together, each from the writing of its deck (or command line)
to the last write of its log, are listed in the following table. Runs go side by side on
the cores, so a bench's seconds exceed its share of the wall time.

| configuration | bench | runs | seconds |
|---|---|---|---|
$runs
## 4. Trim run

The trim bench of mirror prints the seconds of its own steps into the
command.log of each run, and those of the two nominal points are listed
in the following table. A whole run also contains the first operating
point, which the sweep and the search start from.

| point | sweep of 64 codes (s) | search (s) | whole run (s) |
|---|---|---|---|
$trim_rows
The trim bench made [llength $trim_runs] runs, which took
[format %.1f $trim_total] s together."
