# ------------------------------------------------------------------------
# tests/hand_setup.tcl
# Common start of the hand-check scripts
# ------------------------------------------------------------------------

# ::name is set by the script, which runs from the project's root
proc fail {why} {
    puts "FAIL $::name: $why"
    exit 1
}

# summary of signoff sim with ARGS, or a FAIL naming why it did not run
proc sim {args} {
    if {[catch {exec signoff sim {*}$args 2>@1} sum opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "signoff sim exited with code [lindex $code 2]:\n$sum"
        }
        fail "signoff sim could not run: $sum"
    }
    return $sum
}

# 1 if TEXT is a finite decimal number; string is double also takes nan,
# inf and hexadecimal
proc isnumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# run log of BENCH: the script's one argument where it has one, or else the
# one log of a signoff sim of BENCH with ARGS into the folder OUT
proc benchlog {bench out args} {
    if {[llength $::argv] == 1} { return [lindex $::argv 0] }
    if {[llength $::argv] > 1} { fail "usage: tclsh $::argv0 ?RUN_LOG?" }
    file delete -force $out
    set t0 [clock milliseconds]
    puts [sim signoff/mirror.toml $bench {*}$args --out $out]
    puts [format "signoff sim: %.1f s" [expr {([clock milliseconds] - $t0)/1000.0}]]
    set logs [glob -nocomplain [file join $out spec $bench * run.log]]
    if {[llength $logs] != 1} {
        fail "expected one run log under $out/spec/$bench, found [llength $logs]"
    }
    return [lindex $logs 0]
}

# text of the file PATH, or a FAIL
proc logtext {path} {
    if {[catch {open $path} f]} { fail "cannot read $path: $f" }
    set text [read $f]
    close $f
    return $text
}

# dict of the figures NAMES that the run log PATH prints as "name = number",
# each exactly once
proc logfigures {path names} {
    set log [logtext $path]
    set out {}
    foreach n $names {
        set hits [regexp -all -inline -line "^$n = (\\S+)\\s*\$" $log]
        if {[llength $hits] == 0} { fail "no line \"$n = value\" in $path" }
        if {[llength $hits] != 2} { fail "\"$n\" is printed more than once in $path" }
        set v [lindex $hits 1]
        if {![isnumber $v]} { fail "\"$n = $v\" in $path is not a number" }
        dict set out $n $v
    }
    return $out
}

# values of the vector VEC in the one table of the run log PATH that holds
# it (ngspice's print of several vectors), in index order
proc logvector {path vec} {
    set col -1
    set found 0
    set values {}
    foreach line [split [logtext $path] \n] {
        if {[regexp {^Index\s+(.*\S)\s*$} $line -> heads]} {
            set col [lsearch -exact $heads $vec]
            if {$col >= 0} {
                if {$found} { fail "vector $vec is printed more than once in $path" }
                set found 1
            }
            continue
        }
        if {$col < 0} continue
        if {[regexp {^(\d+)\t(.*)$} $line -> i rest]} {
            if {$i != [llength $values]} { fail "row $i of $vec in $path is out of order" }
            set v [lindex $rest $col]
            if {![isnumber $v]} { fail "row $i of $vec in $path: '$v' is not a number" }
            lappend values $v
        } elseif {[llength $values] > 0} {
            set col -1
        }
    }
    if {!$found || [llength $values] == 0} { fail "no vector $vec in $path" }
    return $values
}
