# ------------------------------------------------------------------------
# tests/lib_ota_study.test
# Output parser, statistics and run folders of the OTA study
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root study ota_study.tcl]

proc near {a b rel} { expr {abs($a - $b) <= $rel*abs($b)} }

# ---- parse ------------------------------------------------------------------

set good "Circuit: ota_ol\nf_unity             =  4.3e+02\na1_db = 9.0e+01\nfu_hz = 4.3e+02\n"

test ota-parse-1 {every name once: a dict of numbers} -body {
    ota_study::parse $good {a1_db fu_hz}
} -result {a1_db 90.0 fu_hz 430.0}

test ota-parse-2 {a missing name fails} -body {
    ota_study::parse $good {a1_db fu_hz gma_cg}
} -returnCodes error -result {ota_study: 'gma_cg' is missing in the run's output}

test ota-parse-3 {a name printed twice fails} -body {
    ota_study::parse "$good\na1_db = 91\n" {a1_db fu_hz}
} -returnCodes error -result {ota_study: 'a1_db' is printed twice}

test ota-parse-4 {a value that is not a number fails} -body {
    ota_study::parse "a1_db = nan\nfu_hz = 1\n" {a1_db fu_hz}
} -returnCodes error -result {ota_study: 'a1_db = nan' is not a number}

test ota-parse-5 {a garbled value fails} -body {
    ota_study::parse "a1_db = 9.0e+0x\nfu_hz = 1\n" {a1_db fu_hz}
} -returnCodes error -match glob -result {*is not a number}

test ota-parse-6 {a bench's own error line fails the run} -body {
    ota_study::parse "ota_ol error: the servo does not hold Mo at its current\n$good" {a1_db fu_hz}
} -returnCodes error -match glob -result {ota_study: the run failed: ota_ol error*}

test ota-parse-7 {an ngspice error line fails the run} -body {
    ota_study::parse "Error: incomplete or empty netlist\n$good" {a1_db fu_hz}
} -returnCodes error -match glob -result {ota_study: the run failed*}

test ota-parse-8 {an empty output fails} -body {
    ota_study::parse "" {a1_db}
} -returnCodes error -match glob -result {*'a1_db' is missing*}

# ---- statistics -------------------------------------------------------------

test ota-stats-1 {mean, sample sigma, least and greatest} -body {
    lassign [ota_study::stats {2 4 4 4 5 5 7 9}] mean sigma lo hi
    list $mean [near $sigma 2.1380899 1e-6] $lo $hi
} -result {5.0 1 2 9}

test ota-stats-2 {the same figures in the other order} -body {
    lassign [ota_study::stats {9 7 5 5 4 4 4 2}] mean sigma lo hi
    list $mean [near $sigma 2.1380899 1e-6] $lo $hi
} -result {5.0 1 2 9}

test ota-stats-3 {negative values: least and greatest by value} -body {
    lrange [ota_study::stats {-3.5 1.25 -0.5}] 2 3
} -result {-3.5 1.25}

test ota-stats-4 {one value fails} -body {
    ota_study::stats {1.0}
} -returnCodes error -result {ota_study: stats needs two values or more, got 1}

# ---- run folders ------------------------------------------------------------

set folder [file join [tcltest::temporaryDirectory] ota_study_case]
set netfile [file join [tcltest::temporaryDirectory] ota_study_net.spice]
set fh [open $netfile w]; puts $fh "* stand-in"; close $fh

proc header {} {
    set fh [open [file join $::folder ota_header.sp]]
    set text [read $fh]
    close $fh
    return $text
}

test ota-prepare-1 {seed 0: the corner's models, no mismatch, no seed} -body {
    ota_study::prepare $folder ss 85 {imo 2e-9} 0 [list $netfile]
    set h [header]
    list [regexp {cornerMOShv.lib mos_ss\n} $h] [regexp {mismatch|seed=} $h] \
        [regexp {cap_wcs} $h] [regexp {\.temp 85\n} $h] [regexp {\.param imo=2e-9} $h] \
        [file exists [file join $folder .spiceinit]]
} -result {1 0 1 1 1 1}

test ota-prepare-2 {a seed draws a mismatch sample} -body {
    ota_study::prepare $folder ff -40 {} 7 [list $netfile]
    set h [header]
    list [regexp {mos_ff_mismatch} $h] [regexp {\.option seed=7\n} $h] [regexp {cap_bcs} $h]
} -result {1 1 1}

test ota-prepare-3 {a missing netlist fails} -body {
    ota_study::prepare $folder tt 27 {} 0 [list [file join $folder none.spice]]
} -returnCodes error -match glob -result {ota_study: no netlist *none.spice (make netlist first)}

test ota-compose-1 {the header follows the title line, probe = 1 stands before .end} -body {
    set deck [file join [tcltest::temporaryDirectory] ota_deck.sp]
    set fh [open $deck w]; puts -nonewline $fh "title\nVdd VDD 0 1\n.end\n"; close $fh
    set fh [open [ota_study::compose $deck $folder]]
    set text [read $fh]
    close $fh
    file delete $deck
    set text
} -result "title\n.include ota_header.sp\nVdd VDD 0 1\n.param probe=1\n.end\n"

test ota-compose-2 {a missing deck fails} -body {
    ota_study::compose [file join $folder none.sp] $folder
} -returnCodes error -match glob -result {couldn't open *none.sp*}

file delete -force $folder $netfile
finish
