#!/usr/bin/env tclsh
# Tests of the column read count

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches column_reads.tcl]
set cases [file join $root tests cases]

# case file, expected calibrated code and reads_ok, or "fail" where the count
# must refuse its input
set expectations {
    column_clean.txt           {3 34}
    column_miss.txt            {3 33}
    column_late.txt            {5 33}
    column_never.txt           {7 31}
    column_no_strobe.txt       {7 0}
    column_stale_pass.txt      {5 34}
    column_near_half.txt       {3 32}
    column_garbled.txt         fail
    column_short_line.txt      fail
    column_empty.txt           fail
    column_no_calibration.txt  fail
    column_absent.txt          fail
}

set failures 0
foreach {name want} $expectations {
    set failed [catch {exec tclsh $script [file join $cases $name]} output]
    if {$want eq "fail"} {
        set ok $failed
        set got [expr {$failed ? "fail" : "pass"}]
    } else {
        set got {}
        foreach figure {calibrated_code reads_ok} {
            lappend got [expr {[regexp -line "^$figure = (\\d+)\$" $output -> value] ? $value : "none"}]
        }
        set ok [expr {!$failed && $got eq $want}]
    }
    puts "column_reads test: $name expected $want, got $got: [expr {$ok ? "ok" : "FAILED"}]"
    if {!$ok} {
        incr failures
    }
}
puts "column_reads test: $failures failures"
exit [expr {$failures ? 1 : 0}]
