# ------------------------------------------------------------------------
# tests/lib_ring_faults.test
# Judging of the planted mirror_core faults
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root tests faults plant.tcl]

set tmp [file join /tmp sautune-ring-faults-[pid]]
file mkdir $tmp

# report.json with CHECKS, a list of {check status {item status ...}}
proc report {file checks} {
    set parts {}
    foreach {check status items} $checks {
        set list {}
        foreach {item state} $items {
            lappend list "{\"name\": \"$item\", \"status\": \"$state\", \"text\": \"\"}"
        }
        lappend parts "\"$check\": {\"status\": \"$status\", \"items\": \[[join $list ,]\]}"
    }
    return [write $file "{\"verdict\": \"PARTIAL\", \"checks\": {[join $parts ,]}}"]
}

proc write {file text} {
    set path [file join $::tmp $file]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

# ---- report.json ------------------------------------------------------------

test fault-items-1 {both checks pass} -body {
    fault_items [report a.json {drc pass {mirror_core pass} lvs pass {mirror_core pass}}]
} -result {drc:mirror_core pass lvs:mirror_core pass}

test fault-items-2 {a failing lvs item is read as fail} -body {
    fault_items [report b.json {drc pass {mirror_core pass} lvs fail {mirror_core fail}}]
} -result {drc:mirror_core pass lvs:mirror_core fail}

test fault-items-3 {a missing report is an error} -body {
    fault_items [file join $tmp none.json]
} -returnCodes error -match glob -result {no report *none.json}

test fault-items-4 {a garbled report is an error} -body {
    fault_items [write c.json "\{\"checks\": \{\"drc\": \}\}"]
} -returnCodes error -match glob -result {*does not read as JSON*}

test fault-items-5 {a report without the lvs check is an error} -body {
    fault_items [report d.json {drc pass {mirror_core pass}}]
} -returnCodes error -match glob -result {*holds no lvs check}

test fault-items-6 {an item in error is an error, not a catch} -body {
    fault_items [report e.json {drc pass {mirror_core pass} lvs fail {mirror_core error}}]
} -returnCodes error -match glob -result {lvs item mirror_core of * is 'error'}

test fault-items-7 {a check with no item is an error} -body {
    fault_items [report f.json {drc n/a {} lvs pass {mirror_core pass}}]
} -returnCodes error -match glob -result {the drc check of * has no item}

test fault-items-8 {a report with no checks is an error} -body {
    fault_items [write g.json {{"verdict": "ERROR"}}]
} -returnCodes error -match glob -result {*holds no checks}

test fault-items-9 {items of another cell are left out, failing or in error} -body {
    fault_items [report h.json {drc fail {trim_dac/Pin.e fail mirror_core pass} lvs pass {mirror_core pass trim_dac error}}]
} -result {drc:mirror_core pass lvs:mirror_core pass}

test fault-items-10 {a drc item split by rule folds into its cell as fail} -body {
    fault_items [report i.json {drc fail {mirror_core/Cnt.a fail mirror_core/M1.b fail} lvs pass {mirror_core pass}}]
} -result {drc:mirror_core fail lvs:mirror_core pass}

test fault-items-11 {a check with items of other cells only is an error} -body {
    fault_items [report j.json {drc pass {mirror_core pass} lvs pass {trim_dac pass}}]
} -returnCodes error -match glob -result {the lvs check of * has no item of mirror_core}

# ---- caught or survived -----------------------------------------------------

test fault-caught-1 {pass in the clean copy, fail when planted: caught} -body {
    fault_caught {drc:c pass lvs:c pass} {drc:c pass lvs:c fail}
} -result lvs:c

test fault-caught-2 {every item passes in both: survived} -body {
    fault_caught {drc:c pass lvs:c pass} {drc:c pass lvs:c pass}
} -result {}

test fault-caught-3 {fail in the clean copy and pass when planted: an error} -body {
    fault_caught {drc:c pass lvs:c fail} {drc:c pass lvs:c pass}
} -returnCodes error -result {the clean copy already fails lvs:c}

test fault-caught-4 {both items failing when planted, in either order of the dict} -body {
    list [fault_caught {drc:c pass lvs:c pass} {drc:c fail lvs:c fail}] \
         [fault_caught {lvs:c pass drc:c pass} {lvs:c fail drc:c fail}]
} -result {{drc:c lvs:c} {drc:c lvs:c}}

test fault-caught-5 {copies with different items are an error} -body {
    fault_caught {drc:c pass lvs:c pass} {drc:c pass lvs:d fail}
} -returnCodes error -match glob -result {the copies differ in items*}

file delete -force $tmp
finish
