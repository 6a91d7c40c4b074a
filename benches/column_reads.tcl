#!/usr/bin/env tclsh
# Column read count

# Read the samples that benches/column.sp wrote, one line per read:
# read CYCLE EXPECTED Q_VOLTS VDD_VOLTS
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] column_reads.txt]}]
if {![file readable $path]} {
    puts stderr "column_reads: no samples in $path"
    exit 1
}
set file [open $path]
set lines [split [string trim [read $file]] \n]
close $file

# Count the reads whose output sits on the expected side of half the supply
set reads 0
set reads_ok 0
foreach line $lines {
    if {[lindex $line 0] ne "read"} {
        continue
    }
    lassign $line tag cycle expected q vdd
    if {[llength $line] != 5 || ![string is integer -strict $cycle] || $expected ni {0 1}
        || ![string is double -strict $q] || ![string is double -strict $vdd] || $vdd <= 0} {
        puts stderr "column_reads: garbled line: $line"
        exit 1
    }
    incr reads
    set got [expr {$q > $vdd / 2.0 ? 1 : 0}]
    if {$got == $expected} {
        incr reads_ok
    } else {
        puts "column_reads: cycle $cycle read $got, expected $expected ([format %.3f $q] V)"
    }
}
if {$reads == 0} {
    puts stderr "column_reads: no reads in $path"
    exit 1
}
puts "column_reads: $reads_ok of $reads reads correct"
puts "reads_judged = $reads"
puts "reads_ok = $reads_ok"
