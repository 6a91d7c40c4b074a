#!/usr/bin/env tclsh
# Logic test runner

set root [file dirname [file dirname [file normalize [info script]]]]
set march_vvp [file join $root build logic tb_march.vvp]
set reset_vvp [file join $root build logic tb_reset.vvp]
set case_folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root tests cases]}]
set failures 0

foreach vvp [list $march_vvp $reset_vvp] {
    if {![file exists $vvp]} {
        puts "run_logic: missing $vvp (run make logic first)"
        puts "failures = 1"
        exit 1
    }
}

# collect "name = number" lines from a simulation
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (-?\d+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# read one case file; an unknown or incomplete line is an error
proc read_case {path} {
    set case [dict create bench march args {} expect {}]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            args      { dict set case args [lrange $words 1 end] }
            bench     { dict set case bench [lindex $words 1] }
            must_fail { }
            expect {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 2]]} {
                    error "bad expectation: $line"
                }
                dict set case expect [lindex $words 1] [lindex $words 2]
            }
            default { error "unknown line: $line" }
        }
    }
    if {[dict size [dict get $case expect]] == 0} {
        error "no expectations"
    }
    return $case
}

# run one case and compare every expectation
proc check_case {path} {
    global root
    set case [read_case $path]
    set vvp [file join $root build logic tb_[dict get $case bench].vvp]
    if {![file exists $vvp]} {
        error "simulation did not run, no [file tail $vvp]"
    }
    if {[catch {exec vvp -n $vvp {*}[dict get $case args] 2>@1} output]} {
        error "simulation failed: $output"
    }
    set got [figures $output]
    set mismatches {}
    dict for {name want} [dict get $case expect] {
        if {![dict exists $got $name]} {
            lappend mismatches "$name missing"
        } elseif {[dict get $got $name] != $want} {
            lappend mismatches "$name = [dict get $got $name], expected $want"
        }
    }
    if {[llength $mismatches]} {
        error [join $mismatches "; "]
    }
}

# the reason that a must-fail case must be refused for, read apart from the
# case so that a garbled case still has one
proc must_fail_reason {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    if {[regexp -line {^[ \t]*must_fail[ \t]+(\S.*?)[ \t]*$} $text -> reason]} {
        return $reason
    }
    if {[regexp -line {^[ \t]*must_fail[ \t]*$} $text]} {
        return "(no reason given)"
    }
    return ""
}

# Run every case. A must-fail case counts only when its error matches the
# reason, so a simulation that never ran is not taken for the expected fault.
foreach path [lsort [glob -directory $case_folder *.case]] {
    set name [file rootname [file tail $path]]
    puts "run_logic: running $name"
    set reason [must_fail_reason $path]
    set failed [catch {check_case $path} message]
    if {$reason eq "(no reason given)"} {
        puts "run_logic: $name FAILED, must_fail gives no reason"
        incr failures
    } elseif {$reason ne ""} {
        if {!$failed} {
            puts "run_logic: $name FAILED, a broken case was accepted"
            incr failures
        } elseif {[catch {regexp -- $reason $message} matched] || !$matched} {
            puts "run_logic: $name FAILED, refused for another reason than \"$reason\": $message"
            incr failures
        } else {
            puts "run_logic: $name refused as it must be ($message)"
        }
    } elseif {$failed} {
        puts "run_logic: $name FAILED: $message"
        incr failures
    } else {
        puts "run_logic: $name passed"
    }
}

# reset test
set unknown 1
if {[catch {exec vvp -n $reset_vvp 2>@1} output]} {
    puts "run_logic: reset test did not run: $output"
    incr failures
} else {
    set got [figures $output]
    if {[dict exists $got unknown_outputs]} {
        set unknown [dict get $got unknown_outputs]
    }
    puts "run_logic: reset test, $unknown unknown output bits"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
exit [expr {$failures > 0 || $unknown != 0}]
