#!/usr/bin/env tclsh
# Column read count

# Read the samples that benches/column.sp wrote, one line per read:
# read CYCLE EXPECTED Q_CODE0 ... Q_CODE7 STROBE_CODE0 ... STROBE_CODE7 VDD,
# the flop outputs and strobe peaks in volts
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] column_reads.txt]}]
if {![file readable $path]} {
    puts stderr "column_reads: no samples in $path"
    exit 1
}
set file [open $path]
set lines [split [string trim [read $file]] \n]
close $file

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
    set bits {}
    foreach q [lrange $line 3 10] strobe [lrange $line 11 18] {
        if {!$ok || ![string is double -strict $q] || ![string is double -strict $strobe]} {
            set ok 0
            break
        }
        if {$strobe > $vdd / 2.0} {
            lappend bits [expr {$q > $vdd / 2.0 ? 1 : 0}]
        } else {
            lappend bits -
        }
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

# Calibrate as the core does on its read of 0 in cycle 33: first passing
# code plus one guard step, saturating at 7, and 7 when no code passes. A
# code without a strobe fails, as the core's flop would keep the failed
# read of the code before it.
set calibration [lsearch -index 0 -inline $reads 33]
if {$calibration eq "" || [lindex $calibration 1] != 0} {
    puts stderr "column_reads: the calibration read of 0 in cycle 33 is missing"
    exit 1
}
set first [lsearch -exact [lindex $calibration 2] 0]
set code [expr {$first < 0 ? 7 : min($first + 1, 7)}]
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
