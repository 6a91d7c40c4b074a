#!/usr/bin/env tclsh
# Tests of the column read count

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches column_reads.tcl]
set cases [file join $root tests cases]

# case file, expected reads_ok, or "fail" where the count must refuse its input
set expectations {
    column_clean.txt      34
    column_miss.txt       33
    column_near_half.txt  32
    column_garbled.txt    fail
    column_empty.txt      fail
    column_absent.txt     fail
}

set failures 0
foreach {name want} $expectations {
    set failed [catch {exec tclsh $script [file join $cases $name]} output]
    if {$want eq "fail"} {
        set ok $failed
        set got [expr {$failed ? "fail" : "pass"}]
    } else {
        set got [expr {[regexp -line {^reads_ok = (\d+)$} $output -> count] ? $count : "none"}]
        set ok [expr {!$failed && $got eq $want}]
    }
    puts "column_reads test: $name expected $want, got $got: [expr {$ok ? "ok" : "FAILED"}]"
    if {!$ok} {
        incr failures
    }
}
puts "column_reads test: $failures failures"
exit [expr {$failures ? 1 : 0}]
