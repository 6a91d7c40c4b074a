#!/usr/bin/env tclsh
# Tests of the drift read count

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches drift_reads.tcl]
set cases [file join $root tests cases]

# case file, expected drift_errors in the order printed (calibrated at the
# first condition and read at the first, then at the second, and so on), or
# "fail" where the count must refuse its input
set expectations {
    drift_clean.txt          {0 0 0 0}
    drift_miss.txt           {0 5 0 0}
    drift_late.txt           {16 2 16 0}
    drift_no_strobe.txt      {0 32 0 32}
    drift_garbled.txt        fail
    drift_short_line.txt     fail
    drift_failed_meas.txt    fail
    drift_empty.txt          fail
    drift_one_condition.txt  fail
    drift_no_calibration.txt fail
    drift_duplicate.txt      fail
    drift_absent.txt         fail
}

set failures 0
foreach {name want} $expectations {
    set failed [catch {exec tclsh $script [file join $cases $name]} output]
    if {$want eq "fail"} {
        set ok $failed
        set got [expr {$failed ? "fail" : "pass"}]
    } else {
        set got [regexp -all -inline -line {^drift_errors = (\d+)$} $output]
        set got [lmap {line value} $got {set value}]
        set ok [expr {!$failed && $got eq $want}]
    }
    puts "drift_reads test: $name expected $want, got $got: [expr {$ok ? "ok" : "FAILED"}]"
    if {!$ok} {
        incr failures
    }
}
puts "drift_reads test: $failures failures"
exit [expr {$failures ? 1 : 0}]
