# ------------------------------------------------------------------------
# tests/faults/plant.tcl
# Planted mirror_core faults judged by signoff drc and lvs
# ------------------------------------------------------------------------
package require json

# ---- report -----------------------------------------------------------------

# status of CELL's drc and lvs items in signoff's report.json at PATH, as
# a dict CHECK:CELL -> pass or fail
# signoff splits a failing drc item by rule (CELL/RULE), so those fold
# into CELL. Items of other cells are left out. An item of CELL in error,
# a check left out, a check without an item of CELL and a report that
# does not read are errors, because a fault must fail an item that ran.
proc fault_items {path {cell mirror_core}} {
    if {![file exists $path]} { error "no report $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[catch {::json::json2dict $text} report]} { error "$path does not read as JSON: $report" }
    if {[catch {dict get $report checks} checks]} { error "$path holds no checks" }

    set out {}
    foreach check {drc lvs} {
        if {![dict exists $checks $check]} { error "$path holds no $check check" }
        set items {}
        catch {set items [dict get $checks $check items]}
        if {[llength $items] == 0} { error "the $check check of $path has no item" }
        foreach item $items {
            if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
                error "an item of the $check check of $path has no name or status"
            }
            if {$name ne $cell && ![string match $cell/* $name]} continue
            if {$status ni {pass fail}} { error "$check item $name of $path is '$status'" }
            if {![dict exists $out $check:$cell] || $status eq "fail"} {
                dict set out $check:$cell $status
            }
        }
        if {![dict exists $out $check:$cell]} { error "the $check check of $path has no item of $cell" }
    }
    return $out
}

# items that pass in CLEAN and fail in PLANTED (dicts of fault_items)
proc fault_caught {clean planted} {
    set bad [dict keys [dict filter $clean value fail]]
    if {[llength $bad]} { error "the clean copy already fails [join $bad {, }]" }
    if {[lsort [dict keys $clean]] ne [lsort [dict keys $planted]]} {
        error "the copies differ in items: [lsort [dict keys $clean]] against [lsort [dict keys $planted]]"
    }
    return [lsort [dict keys [dict filter $planted value fail]]]
}

# ---- copy, build, run -------------------------------------------------------

# copy of the working tree at build/faults/NAME with PATCH applied ("" for
# none); the mirror list built and run through signoff drc and lvs there
# Each step runs from the copy's root, so nothing in the working tree is
# written but build/faults.
proc fault_run {root name patch} {
    set copy [file join $root build faults $name]
    file delete -force $copy
    file mkdir $copy

    # tracked and new files, as the working tree holds them
    set files [exec git -C $root ls-files -co --exclude-standard -z]
    foreach path [split [string trimright $files \0] \0] {
        set from [file join $root $path]
        if {![file isfile $from]} continue
        file mkdir [file join $copy [file dirname $path]]
        file copy $from [file join $copy $path]
    }

    if {$patch ne ""} {
        if {[catch {exec patch -p1 --forward --batch -d $copy -i [file normalize $patch] 2>@1} out]} {
            error "$patch does not apply: $out"
        }
    }

    # build as the Makefile does
    # Every laid-out cell of the mirror list needs its netlist, because
    # signoff's lvs fails a cell whose schematic is missing.
    if {[catch {exec make -C $copy build/gds/.mirror build/netlist/mirror_core.spice \
            build/netlist/mirror_ota.spice build/netlist/trim_dac.spice >& [file join $copy make.log]}]} {
        error "the build of the mirror list failed in $copy (make.log)"
    }

    # signoff exits 1 when a check fails, which is the expected case here
    set log [file join $copy signoff.log]
    cd $copy
    set status [catch {exec signoff run signoff/mirror.toml --only drc,lvs >& $log} err opts]
    cd $root
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            error "signoff did not run in $copy: $err (signoff.log)"
        }
    }
    return [fault_items [file join $copy build signoff mirror report.json]]
}

# the whole test: PASS if PATCH fails a drc or lvs item that passes in a
# clean copy, FAIL if it survives, exit 2 if either run cannot be judged
proc fault_test {name patch} {
    set root [pwd]
    set start [clock milliseconds]
    if {[catch {
        set clean [fault_run $root $name.clean ""]
        set planted [fault_run $root $name $patch]
        set caught [fault_caught $clean $planted]
    } err]} {
        puts "$name: cannot run: $err"
        exit 2
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    if {[llength $caught]} {
        puts "$name: caught by [join $caught {, }] in $seconds s"
        puts "PASS $name"
        exit 0
    }
    puts "FAIL $name: the fault survives, every drc and lvs item of mirror_core passes with $patch ($seconds s)"
    exit 1
}
