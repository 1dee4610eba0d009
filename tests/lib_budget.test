# ------------------------------------------------------------------------
# tests/lib_budget.test
# CI budget generator on a made-up run tree
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

set script [file join $root doc make_budget.tcl]
set base   [file join $root build budget_test]

# ---- tree -------------------------------------------------------------------

proc write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# one run of BENCH in the tree, its deck written at T0 and its log at T1
# (seconds after 2026-01-01 00:00:00 UTC)
proc run {tree bench name t0 t1} {
    set dir [file join $tree build signoff one spec $bench $name]
    write [file join $dir run.sp] "deck\n"
    write [file join $dir run.log] "log\n"
    set epoch 1767225600
    exec touch -d @[expr {$epoch + $t0}] [file join $dir run.sp]
    exec touch -d @[expr {$epoch + $t1}] [file join $dir run.log]
}

# one run of command bench BENCH, its command line written at T0 and its
# log at T1
proc command_run {tree bench name t0 t1} {
    set dir [file join $tree build signoff one spec $bench $name]
    write [file join $dir command.log.cmd] "tclsh bench.tcl\n"
    write [file join $dir command.log] "x = 1\n"
    set epoch 1767225600
    exec touch -d @[expr {$epoch + $t0}] [file join $dir command.log.cmd]
    exec touch -d @[expr {$epoch + $t1}] [file join $dir command.log]
}

# one trim run of mirror in FOLDER, its command.log copied from the cases
# or written from TEXT
proc trim_run {tree folder {case ""} {text ""}} {
    set log [file join $tree build signoff mirror spec trim $folder command.log]
    if {$case ne ""} {
        file mkdir [file dirname $log]
        file copy -force [file join $::root tests cases $case] $log
    } else {
        write $log $text
    }
}

# a tree with config "one": two checks and bench "alpha" of two runs taking
# 2.5 s and 4.0 s; three trim runs of mirror taking 11.382 s, 11.337 s and
# 5.25 s
proc tree {name} {
    set tree [file join $::base $name]
    file delete -force $tree
    write [file join $tree Makefile] "configs:\n\t@echo signoff/one.toml\n"
    write [file join $tree build signoff one report.json] \
        {{"verdict": "OPEN", "checks": {"lock": {"status": "pass", "seconds": 0.5}, "spec": {"status": "open", "seconds": 7.25}}}}
    run $tree alpha tt_1 0 2.5
    run $tree alpha tt_2 10 14
    trim_run $tree tt_temp_27 trim_command_tt27.out
    trim_run $tree ss_temp_-40 trim_command_ss-40.out
    trim_run $tree tt_temp_-40_sample_1 "" "code = 32\nsweep_s = 0\nsearch_s = 0.000\nrun_s = 5.25\n"
    return $tree
}

# output and exit code of the generator in TREE
proc budget {tree args} {
    set here [pwd]
    cd $tree
    set rc [catch {exec tclsh $::script {*}$args 2>@1} out]
    cd $here
    return [list $rc $out]
}

# ---- tests ------------------------------------------------------------------

test budget-1 {the seconds of a bench are the sum of its runs} -body {
    lassign [budget [tree good] 100 2 "a test run"] rc out
    list $rc [regexp -line {^\| one \| alpha \| 2 \| 6\.5 \|$} $out]
} -result {0 1}

test budget-2 {the checks' seconds and their sum} -body {
    lassign [budget [tree sum] 100 2 "a test run"] rc out
    list [regexp -line {^\| one \| spec \| open \| 7.25 \|$} $out] \
        [regexp {sum of the checks'\s+seconds was 7\.8 s} $out] [regexp {was 100 s} $out]
} -result {1 1 1}

test budget-1b {a command bench's seconds run from its command line to its log} -body {
    set t [tree command]
    command_run $t gamma tt_1 0 1.5
    command_run $t gamma tt_2 5 8.25
    lassign [budget $t 100 2 "a test run"] rc out
    list $rc [regexp -line {^\| one \| gamma \| 2 \| 4\.8 \|$} $out]
} -result {0 1}

test budget-1c {a command bench's run without its command line fails} -body {
    set t [tree nocmd]
    command_run $t gamma tt_1 0 1.5
    file delete [file join $t build signoff one spec gamma tt_1 command.log.cmd]
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

test budget-3 {a log older than its deck fails} -body {
    set t [tree older]
    run $t alpha tt_2 10 9
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

test budget-4 {a run without its deck fails} -body {
    set t [tree nodeck]
    file delete [file join $t build signoff one spec alpha tt_1 run.sp]
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

test budget-5 {a bench folder with no run fails} -body {
    set t [tree norun]
    file mkdir [file join $t build signoff one spec beta]
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

test budget-6 {a missing report fails} -body {
    set t [tree noreport]
    file delete [file join $t build signoff one report.json]
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

test budget-7 {garbled arguments fail} -body {
    list [lindex [budget [tree args1] 1x0 2 "a test run"] 0] \
        [lindex [budget [tree args2] 100 two "a test run"] 0] \
        [lindex [budget [tree args3] 100 2] 0]
} -result {1 1 1}

test budget-8 {a check without seconds fails} -body {
    set t [tree noseconds]
    write [file join $t build signoff one report.json] \
        {{"verdict": "OPEN", "checks": {"lock": {"status": "pass"}}}}
    lindex [budget $t 100 2 "a test run"] 0
} -result 1

# a failing run's exit code and whether its message matches PATTERN
proc refused {tree pattern} {
    lassign [budget $tree 100 2 "a test run"] rc out
    list $rc [regexp -- $pattern $out]
}

test budget-9 {the trim table from the two nominal logs} -body {
    lassign [budget [tree trim] 100 2 "a test run"] rc out
    list $rc [regexp -line {^## 4\. Trim run$} $out] \
        [regexp -line {^\| tt, 27 C \| 8\.393 \| 1\.453 \| 11\.382 \|$} $out] \
        [regexp -line {^\| ss, -40 C \| 8\.043 \| 1\.354 \| 11\.337 \|$} $out]
} -result {0 1 1 1}

test budget-10 {the number of trim runs and the sum of their seconds} -body {
    lassign [budget [tree trimsum] 100 2 "a test run"] rc out
    list $rc [regexp {made 3 runs, which took\s+28\.0 s} $out]
} -result {0 1}

test budget-11 {a missing nominal log or sample log fails} -body {
    set t1 [tree nolog1]
    file delete [file join $t1 build signoff mirror spec trim tt_temp_27 command.log]
    set t2 [tree nolog2]
    file delete [file join $t2 build signoff mirror spec trim tt_temp_-40_sample_1 command.log]
    concat [refused $t1 {tt_temp_27/command.log is missing}] \
        [refused $t2 {sample_1/command.log is missing}]
} -result {1 1 1 1}

test budget-12 {a missing nominal folder fails} -body {
    set t [tree nopoint]
    file delete -force [file join $t build signoff mirror spec trim ss_temp_-40]
    refused $t {ss_temp_-40 is missing}
} -result {1 1}

test budget-13 {no trim folder fails} -body {
    set t [tree notrim]
    file delete -force [file join $t build signoff mirror spec trim]
    refused $t {spec/trim is missing}
} -result {1 1}

test budget-14 {a value that is not a finite number of seconds fails} -body {
    set out {}
    set i 0
    foreach value {8.3x3 nan inf 1e999 0x10 -0.001 "" "1 = 2"} {
        set t [tree garbled[incr i]]
        trim_run $t tt_temp_-40_sample_1 "" "sweep_s = 1\nsearch_s = $value\nrun_s = 2\n"
        lappend out [refused $t {search_s = .*, not a finite number}]
    }
    set out
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test budget-15 {zero and a leading zero are seconds} -body {
    set t [tree zero]
    trim_run $t tt_temp_-40_sample_1 "" "sweep_s = 0\nsearch_s = 0.0\nrun_s = 010\n"
    lassign [budget $t 100 2 "a test run"] rc out
    list $rc [regexp {took\s+32\.7 s} $out]
} -result {0 1}

test budget-16 {a figure printed twice or not at all fails} -body {
    set t1 [tree twice]
    trim_run $t1 tt_temp_-40_sample_1 "" "sweep_s = 1\nsearch_s = 1\nrun_s = 2\nsweep_s = 1\n"
    set t2 [tree none]
    trim_run $t2 tt_temp_-40_sample_1 "" "sweep_s = 1\nrun_s = 2\n"
    set t3 [tree nominaltwice]
    set log [file join $t3 build signoff mirror spec trim tt_temp_27 command.log]
    set f [open $log a]
    puts $f "run_s = 11.382"
    close $f
    concat [refused $t1 {has 2 lines of sweep_s}] [refused $t2 {has 0 lines of search_s}] \
        [refused $t3 {tt_temp_27/command.log has 2 lines of run_s}]
} -result {1 1 1 1 1 1}

file delete -force $base
finish
