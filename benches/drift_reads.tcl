#!/usr/bin/env tclsh
# Supply and temperature drift read count

# Read the samples that benches/drift.sp wrote, one line per read:
# read SUPPLY TEMP COLUMN CYCLE EXPECTED Q_CODE0 ... Q_CODE7
# STROBE_CODE0 ... STROBE_CODE7, the flop outputs and strobe peaks in volts.
# COLUMN names the value held by the rows other than row 15 (ones, zeros).
source [file join [file dirname [info script]] read_samples.tcl]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] drift_reads.txt]}]
set lines [sample_lines drift_reads $path]

# Turn each sample into the bit read at each code, or "-" where that code's
# strobe never rose during the read. A sample outside the rails is a failed
# measurement.
set conditions {}
foreach line $lines {
    if {[lindex $line 0] ne "read"} {
        continue
    }
    set ok [expr {[llength $line] == 22}]
    if {$ok} {
        lassign $line tag supply temp column cycle expected
        set ok [expr {[string is double -strict $supply] && $supply > 0
            && [string is double -strict $temp] && $column in {ones zeros}
            && [string is integer -strict $cycle] && $expected in {0 1}}]
    }
    if {$ok} {
        set bits [strobed_bits [lrange $line 6 13] [lrange $line 14 21] $supply]
        set ok [expr {[llength $bits] == 8}]
    }
    if {$ok} {
        foreach value [lrange $line 6 21] {
            if {$value < -0.5 || $value > $supply + 0.5} {
                set ok 0
            }
        }
    }
    if {!$ok} {
        puts stderr "drift_reads: garbled line: $line"
        exit 1
    }
    set condition "$supply V $temp C"
    if {$condition ni $conditions} {
        lappend conditions $condition
    }
    if {[info exists seen($condition,$column,$cycle)]} {
        puts stderr "drift_reads: read $cycle of column $column at $condition given twice"
        exit 1
    }
    set seen($condition,$column,$cycle) 1
    lappend reads($condition) [list $column $cycle $expected $bits]
}
if {[llength $conditions] < 2} {
    puts stderr "drift_reads: fewer than two conditions in $path"
    exit 1
}

# Calibrate at each condition as goa5t_cal does on the read of 0 against 15
# ones (column ones, cycle 1)
foreach condition $conditions {
    set calibration [lsearch -exact -inline -index 1 [lsearch -exact -all -inline -index 0 $reads($condition) ones] 1]
    if {$calibration eq "" || [lindex $calibration 2] != 0} {
        puts stderr "drift_reads: the calibration read of 0 at $condition is missing"
        exit 1
    }
    lassign [calibrated_code [lindex $calibration 3]] first code($condition)
    puts "drift_reads: $condition: first passing code [expr {$first < 0 ? "none" : $first}], calibrated code $code($condition)"
}

# Every condition must hold the same reads, so that no direction is judged
# on fewer
set count [llength $reads([lindex $conditions 0])]
foreach condition $conditions {
    if {[llength $reads($condition)] != $count} {
        puts stderr "drift_reads: $condition has [llength $reads($condition)] reads against $count"
        exit 1
    }
}

# Read every condition at the code calibrated at each condition, its own
# included
set directions 0
set worst 0
foreach from $conditions {
    foreach to $conditions {
        set wrong 0
        foreach read $reads($to) {
            lassign $read column cycle expected bits
            set got [lindex $bits $code($from)]
            if {$got ne $expected} {
                incr wrong
                puts "drift_reads: calibrated at $from, read at $to: column $column cycle $cycle read [expr {$got eq "-" ? "nothing (no strobe)" : $got}] at code $code($from), expected $expected"
            }
        }
        puts "drift_reads: calibrated at $from, read at $to: code $code($from), $wrong of $count reads wrong"
        puts "drift_errors = $wrong"
        incr directions
        set worst [expr {max($worst, $wrong)}]
    }
}
puts "drift_reads: $directions directions, at most $worst of $count reads wrong"
puts "drift_directions = $directions"
