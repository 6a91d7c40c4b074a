#!/usr/bin/env tclsh
# Measurement test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set case_folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root tests cases]}]
set tolerance 1e-4
set failures 0

# read the expectations of a case deck from its comment lines
proc read_case {path} {
    set case [dict create expect {} reasons {}]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        if {[regexp {^\*\s*expect\s+(\w+)\s+(.+)$} $line -> name values]} {
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "bad expectation: $line"
                }
            }
            dict set case expect $name $values
        } elseif {[regexp {^\*\s*must_fail\s+(.+)$} $line -> reason]} {
            dict lappend case reasons [string trim $reason]
        }
    }
    if {[dict size [dict get $case expect]] == 0} {
        error "no expectations"
    }
    return $case
}

# collect every number printed as "name = value", in order
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# run one deck and return the list of problems, each with the log lines behind it
proc check_case {path case} {
    global tolerance
    set problems {}
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        lappend problems "ngspice exited with [lrange [dict get $options -errorcode] 0 2]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|failed|not available|no such|could not|can't} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }
    set got [figures $output]
    dict for {name want} [dict get $case expect] {
        set values [expr {[dict exists $got $name] ? [dict get $got $name] : {}}]
        if {[llength $values] != [llength $want]} {
            lappend problems "$name has [llength $values] values, expected [llength $want]"
            continue
        }
        foreach value $values expected $want {
            if {abs($value - $expected) > $tolerance * max(abs($expected), 1e-9)} {
                lappend problems "$name = $value, expected $expected"
            }
        }
    }
    return $problems
}

# run every case deck; a must-fail case counts only when each of its reasons is found
foreach path [lsort [glob -directory $case_folder *.sp]] {
    set name [file rootname [file tail $path]]
    if {[catch {read_case $path} case]} {
        puts "run_measure: $name FAILED: $case"
        incr failures
        continue
    }
    puts "run_measure: running $name"
    set problems [check_case $path $case]
    set reasons [dict get $case reasons]
    if {[llength $reasons] == 0} {
        if {[llength $problems]} {
            puts "run_measure: $name FAILED: [join $problems {; }]"
            incr failures
        } else {
            puts "run_measure: $name passed"
        }
        continue
    }
    set missing {}
    foreach reason $reasons {
        if {![regexp -- $reason [join $problems \n]]} {
            lappend missing $reason
        }
    }
    if {[llength $problems] == 0} {
        puts "run_measure: $name FAILED, a broken input was accepted"
        incr failures
    } elseif {[llength $missing]} {
        puts "run_measure: $name FAILED, refused for another reason than \"[join $missing {", "}]\": [join $problems {; }]"
        incr failures
    } else {
        puts "run_measure: $name refused as it must be ([join $problems {; }])"
    }
}

puts "run_measure: $failures failures"
exit [expr {$failures > 0}]
