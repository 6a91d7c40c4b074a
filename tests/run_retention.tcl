#!/usr/bin/env tclsh
# Retention count tests

set root [file dirname [file dirname [file normalize [info script]]]]
set deck_path [file join $root benches retention.sp]
set case_dir [file join $root tests cases retention]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) retention_tests]
} else {
    set work [file join $root build tests retention]
}
file mkdir $work
set failures 0

# Take the control block from the bench itself, so that the tests run its code
proc control_block {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    if {![regexp {(?w)^\.control\s*$.*?^\.endc\s*$} $text block]} {
        error "no control block in $path"
    }
    return $block
}

# Read one case; an unknown or incomplete line refuses the case
proc read_case {path} {
    set case [dict create vdd {} nodes {} expect {} must_fail {}]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set values [lrange $words 1 end]
        switch -- [lindex $words 0] {
            vdd {
                if {[llength $values] != 1 || ![string is double -strict $values]} {
                    error "bad supply: $line"
                }
                dict set case vdd $values
            }
            checkerboard {
                lassign $values low high
                if {[llength $values] != 2 || ![string is double -strict $low] || ![string is double -strict $high]} {
                    error "bad checkerboard: $line"
                }
                for {set cell 0} {$cell < 16} {incr cell} {
                    set even [expr {$cell % 2 == 0}]
                    dict set case nodes xcol.xc$cell.q [expr {$even ? $low : $high}]
                    dict set case nodes xcol.xc$cell.qb [expr {$even ? $high : $low}]
                }
            }
            node {
                lassign $values name volts
                if {[llength $values] != 2 || ![regexp {^xcol\.xc\d+\.qb?$} $name] || ![string is double -strict $volts]} {
                    error "bad node: $line"
                }
                dict set case nodes $name $volts
            }
            drop {
                if {[llength $values] != 1 || ![dict exists $case nodes $values]} {
                    error "bad drop: $line"
                }
                dict unset case nodes $values
            }
            expect {
                lassign $values name value
                if {[llength $values] != 2 || $name ni {lost_cells cells low_pct_max high_pct_min}
                    || ![string is double -strict $value]} {
                    error "bad expectation: $line"
                }
                dict set case expect $name $value
            }
            must_fail {
                if {$values ni {reader ngspice}} {
                    error "bad must_fail: $line"
                }
                dict set case must_fail $values
            }
            default { error "unknown line: $line" }
        }
    }
    if {[dict get $case vdd] eq "" || [dict size [dict get $case nodes]] == 0} {
        error "no supply or no nodes"
    }
    if {[dict size [dict get $case expect]] == 0 && [dict get $case must_fail] eq ""} {
        error "no expectations"
    }
    return $case
}

# Drive the storage nodes from sources and run the bench's control block
proc run_case {name case block} {
    global work
    set deck "retention test $name\n.param vdd=[dict get $case vdd]\n.csparam vdd={vdd}\n"
    set index 0
    dict for {node volts} [dict get $case nodes] {
        append deck "vnode[incr index] $node 0 $volts\n"
    }
    append deck "$block\n.end\n"
    set path [file join $work $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    catch {exec ngspice -b $path 2>@1} output
    if {[regexp -line {^\s*Error.*$} $output line] || [regexp {(?i)no such vector|invalid} $output line]} {
        error "ngspice: $line"
    }
    return $output
}

# Collect the figures of every printed cell
proc figures {output} {
    set lows {}
    set highs {}
    set lost {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "unparsed value: $line" }
            switch -- $name {
                low_pct    { lappend lows $value }
                high_pct   { lappend highs $value }
                lost_cells { lappend lost $value }
            }
        }
    }
    if {[llength $lost] != 1 || [llength $lows] != [llength $highs] || [llength $lows] == 0} {
        error "printed [llength $lows] low, [llength $highs] high and [llength $lost] lost figures"
    }
    return [dict create lost_cells [lindex $lost 0] cells [llength $lows] \
        low_pct_max [tcl::mathfunc::max {*}$lows] high_pct_min [tcl::mathfunc::min {*}$highs]]
}

# Compare against the case; percentages to 0.01 of a point
proc check {got want} {
    set mismatches {}
    dict for {name value} $want {
        if {abs([dict get $got $name] - $value) > 0.01} {
            lappend mismatches "$name = [dict get $got $name], expected $value"
        }
    }
    if {[llength $mismatches]} { error [join $mismatches "; "] }
}

if {[catch {control_block $deck_path} block]} {
    puts "run_retention: $block"
    puts "failures = 1"
    exit 1
}
set paths [lsort [glob -nocomplain -directory $case_dir *.case]]
if {[llength $paths] == 0} {
    puts "run_retention: no cases in $case_dir"
    puts "failures = 1"
    exit 1
}

foreach path $paths {
    set name [file rootname [file tail $path]]

    # Find the expected failure before reading, since a garbled case stops the reader
    set file [open $path r]
    set expected [expr {[regexp -line {^\s*must_fail\s+(\S+)\s*$} [read $file] -> kind] ? $kind : ""}]
    close $file

    if {[catch {read_case $path} case]} {
        set failed 1
        set message "reader: $case"
    } else {
        set failed [catch {check [figures [run_case $name $case $block]] [dict get $case expect]} message]
    }
    if {$expected ne ""} {
        if {$failed && [string match "$expected:*" $message]} {
            puts "run_retention: $name failed at the $expected as it must ($message)"
        } else {
            puts "run_retention: $name FAILED, expected a failure at the $expected, got [expr {$failed ? $message : "a pass"}]"
            incr failures
        }
    } elseif {$failed} {
        puts "run_retention: $name FAILED: $message"
        incr failures
    } else {
        puts "run_retention: $name passed"
    }
}

puts "failures = $failures"
exit [expr {$failures > 0}]
