# ------------------------------------------------------------------------
# tests/lib_sizing_report.test
# The committed sizing datasheet equals a fresh one
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

test sizing-report-1 {doc/sizing.md is what sizing/report.tcl writes now} -setup {
    set out [file tempfile tmpname sizing.md]
    close $out
} -body {
    exec [info nameofexecutable] [file join $root sizing report.tcl] $tmpname
    expr {[slurp $tmpname] eq [slurp [file join $root doc sizing.md]]}
} -cleanup {
    file delete $tmpname
} -result 1

finish
