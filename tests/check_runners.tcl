#!/usr/bin/env tclsh
# Runner self-test

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root tests cases runner]
set failures 0

# Run each runner on cases that it must count as failures
foreach {runner pattern} {run_logic *.case run_measure *.sp} {
    set cases [lsort [glob -nocomplain -tails -directory $folder $pattern]]
    if {[llength $cases] == 0} {
        puts "check_runners: $runner FAILED, no cases in tests/cases/runner"
        incr failures
        continue
    }
    puts "check_runners: running $runner on [llength $cases] cases that must fail"
    set status [catch {exec tclsh [file join $root tests $runner.tcl] $folder 2>@1} output]
    if {!$status} {
        puts "check_runners: $runner FAILED, it passed cases that must fail"
        incr failures
    }
    foreach case $cases {
        set name [file rootname $case]
        if {[regexp -line "^$runner: $name FAILED" $output]} {
            puts "check_runners: $runner counts $name as a failure, as it must"
        } else {
            puts "check_runners: $runner FAILED, $name was not counted as a failure"
            incr failures
        }
    }
}

puts "check_runners: $failures failures"
exit [expr {$failures > 0}]
