#!/usr/bin/env tclsh
# Column read count

# Read the samples that benches/column.sp wrote, one line per read:
# read CYCLE EXPECTED Q_CODE0 ... Q_CODE7 STROBE_CODE0 ... STROBE_CODE7 VDD,
# the flop outputs and strobe peaks in volts
source [file join [file dirname [info script]] read_samples.tcl]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] column_reads.txt]}]
set lines [sample_lines column_reads $path]

# Turn each sample into the bit read at each code, or "-" where that code's
# strobe never rose during the read
set reads {}
foreach line $lines {
    if {[lindex $line 0] ne "read"} {
        continue
    }
    set ok [expr {[llength $line] == 20}]
    if {$ok} {
        lassign $line tag cycle expected
        set vdd [lindex $line 19]
        set ok [expr {[string is integer -strict $cycle] && $expected in {0 1}
            && [string is double -strict $vdd] && $vdd > 0}]
    }
    if {$ok} {
        set bits [strobed_bits [lrange $line 3 10] [lrange $line 11 18] $vdd]
        set ok [expr {[llength $bits] == 8}]
    }
    if {!$ok} {
        puts stderr "column_reads: garbled line: $line"
        exit 1
    }
    lappend reads [list $cycle $expected $bits]
}
if {[llength $reads] == 0} {
    puts stderr "column_reads: no reads in $path"
    exit 1
}

# Calibrate as the core does on its read of 0 in cycle 33
set calibration [lsearch -index 0 -inline $reads 33]
if {$calibration eq "" || [lindex $calibration 1] != 0} {
    puts stderr "column_reads: the calibration read of 0 in cycle 33 is missing"
    exit 1
}
lassign [calibrated_code [lindex $calibration 2]] first code
puts "column_reads: first passing code [expr {$first < 0 ? "none" : $first}], calibrated code $code"

# Count the reads that are correct at the calibrated code
set reads_ok 0
foreach read $reads {
    lassign $read cycle expected bits
    set got [lindex $bits $code]
    if {$got eq $expected} {
        incr reads_ok
    } else {
        puts "column_reads: cycle $cycle read [expr {$got eq "-" ? "nothing (no strobe)" : $got}] at code $code, expected $expected"
    }
}
puts "column_reads: $reads_ok of [llength $reads] reads correct"
puts "calibrated_code = $code"
puts "reads_judged = [llength $reads]"
puts "reads_ok = $reads_ok"
