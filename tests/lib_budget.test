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

# a tree with config "one": two checks and bench "alpha" of two runs taking
# 2.5 s and 4.0 s
proc tree {name} {
    set tree [file join $::base $name]
    file delete -force $tree
    write [file join $tree Makefile] "configs:\n\t@echo signoff/one.toml\n"
    write [file join $tree build signoff one report.json] \
        {{"verdict": "OPEN", "checks": {"lock": {"status": "pass", "seconds": 0.5}, "spec": {"status": "open", "seconds": 7.25}}}}
    run $tree alpha tt_1 0 2.5
    run $tree alpha tt_2 10 14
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

file delete -force $base
cleanupTests
