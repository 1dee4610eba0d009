# ------------------------------------------------------------------------
# benches/trim_select.tcl
# Runs and judges the trim_select bench
# ------------------------------------------------------------------------

namespace eval ::trimsel {
    variable here  [file dirname [file normalize [info script]]]
    variable deck  [file join $here trim_select.sp]
    variable units 64
    variable middle 32

    # rppd corner of each MOS corner, as signoff pairs them
    variable res_of {tt typ ss wcs ff bcs}
}

# ---- run folder -------------------------------------------------------------

proc ::trimsel::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "trim_select: PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach need {.spiceinit models/cornerMOShv.lib models/cornerRES.lib} {
        if {![file isfile [file join $dir $need]]} {
            error "trim_select: no [file join $dir $need]"
        }
    }
    return $dir
}

proc ::trimsel::header {kitdir corner temp netdir} {
    variable res_of
    if {![dict exists $res_of $corner]} {
        error "trim_select: corner '$corner' is not tt, ss or ff"
    }
    if {![string is double -strict $temp]} {
        error "trim_select: temperature '$temp' is not a number"
    }
    set models [file join $kitdir models]
    set text "* $corner, $temp C\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_$corner\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $res_of $corner]\n"
    append text ".temp $temp\n"
    foreach cell {trim_ladder tap_selector} {
        set path [file join $netdir $cell.spice]
        if {![file isfile $path]} { error "trim_select: no netlist $path" }
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# ---- output -----------------------------------------------------------------

# table of wrdata's file at PATH as a dict column -> values
# Every row must hold one number a column, and the column names must be
# unique, so a short or garbled file is refused.
proc ::trimsel::read_table {path} {
    if {![file isfile $path]} { error "trim_select: no table $path" }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [llength [lsort -unique $names]] != [llength $names]} {
        error "trim_select: $path has no header of unique names"
    }
    set table [dict create]
    foreach name $names { dict set table $name {} }
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "trim_select: row $row of $path has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "trim_select: row $row of $path: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {$row == 0} { error "trim_select: $path has no rows" }
    return $table
}

# "name = number" printed once in TEXT
proc ::trimsel::figure {text name} {
    set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} {
        error "trim_select: '$name' is printed [expr {[llength $hits] / 2}] times, not once"
    }
    set value [lindex $hits 1]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "trim_select: '$name = $value' is not a number"
    }
    return $value
}

proc ::trimsel::failures {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open|cannot open|could not find|is missing|solution failed|analysis failed|transient op failed} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# ---- check ------------------------------------------------------------------

# selected voltage against the ladder line, for each row of TABLE
# A list of {code error selector} in LSB, where error is V(OUT) against
# V(T32) + (code - 32) LSB and selector is V(OUT) against the code's own
# tap. LSB is the mean step (V(T64) - V(T0))/64 of the same row. Every
# code from 0 to 63 must be there exactly once.
proc ::trimsel::errors {table} {
    variable units
    variable middle
    foreach need [list code vout v(t0) v(t$middle) v(t$units)] {
        if {![dict exists $table $need]} { error "trim_select: the table has no column $need" }
    }
    set codes {}
    foreach value [dict get $table code] {
        if {$value != round($value)} { error "trim_select: code $value is not a whole number" }
        lappend codes [expr {int(round($value))}]
    }
    set want {}
    for {set k 0} {$k < $units} {incr k} { lappend want $k }
    if {[lsort -integer $codes] ne $want} {
        error "trim_select: the codes are not 0 to [expr {$units - 1}] once each"
    }

    set out {}
    set row 0
    foreach k $codes {
        set column [dict create]
        foreach name [list vout v(t0) v(t$middle) v(t$units) v(t$k)] {
            if {![dict exists $table $name]} { error "trim_select: the table has no column $name" }
            dict set column $name [lindex [dict get $table $name] $row]
        }
        set out_v  [dict get $column vout]
        set bottom [dict get $column v(t0)]
        set centre [dict get $column v(t$middle)]
        set top    [dict get $column v(t$units)]
        set own    [dict get $column v(t$k)]
        set lsb [expr {($top - $bottom) / double($units)}]
        if {$lsb <= 0} { error "trim_select: the step at code $k is $lsb V, not positive" }
        set error [expr {($out_v - $centre) / $lsb - ($k - $middle)}]
        set selector [expr {($out_v - $own) / $lsb}]
        lappend out [list $k $error $selector]
        incr row
    }
    return $out
}

# largest abs of field FIELD (1 error, 2 selector) over ERRORS, and its code
# The first of equal values is kept.
proc ::trimsel::worst {errors field} {
    if {[llength $errors] == 0} { error "trim_select: no codes to judge" }
    set top -1.0
    set where {}
    foreach entry $errors {
        set value [expr {abs([lindex $entry $field])}]
        if {$value > $top} {
            set top $value
            set where [lindex $entry 0]
        }
    }
    return [list $top $where]
}

# pass (1) or fail (0) against LIMIT in LSB, with the worst figures
proc ::trimsel::judge {table limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "trim_select: limit '$limit' is not a positive number"
    }
    set errors [errors $table]
    lassign [worst $errors 1] error code
    lassign [worst $errors 2] selector selector_code
    return [dict create pass [expr {$error <= $limit}] \
        worst_lsb $error worst_code $code \
        selector_lsb $selector selector_code $selector_code]
}

# ---- run --------------------------------------------------------------------

# one run in FOLDER on the netlists in NETDIR; a dict of the table, the
# printed figures and the wall time
proc ::trimsel::run {folder netdir corner temp} {
    variable deck
    set kitdir [kitdir]
    set text [header $kitdir $corner $temp $netdir]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kitdir .spiceinit] [file join $folder .spiceinit]
    set fh [open [file join $folder trim_header.sp] w]
    puts -nonewline $fh $text
    close $fh
    file copy $deck [file join $folder trim_select.sp]

    # the kit's .spiceinit names the kit by PDK, which may name another one
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    set start [clock milliseconds]
    cd $folder
    set status [catch {exec ngspice -b trim_select.sp 2>@1} log]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set fh [open [file join $folder ngspice.log] w]
    puts -nonewline $fh $log
    close $fh

    set bad [failures $log]
    if {$status || [llength $bad]} {
        error "trim_select: ngspice failed in $folder: [join [lrange $bad 0 2] {; }]"
    }
    if {[figure $log trim_select_done] != 1} {
        error "trim_select: the run in $folder did not reach its end"
    }
    return [dict create \
        table      [read_table [file join $folder trim_codes.txt]] \
        r_path_ohm [figure $log r_path_ohm] \
        r_one_ohm  [figure $log r_one_ohm] \
        seconds    $seconds]
}
