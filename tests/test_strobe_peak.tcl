#!/usr/bin/env tclsh
# Strobe peak measure tests

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests strobe_peak]
file mkdir $work
set failures 0

# Write a deck of 20 ns cycles from 5 ns. Each cycle is {ce wen peak}: the
# request levels before its edge and the height of a 1 ns strobe pulse 4 ns
# after it. A low request sits 0.4 mV below ground, as the buffers' outputs
# do in the march. Skip a vector by naming it in omit.
proc write_deck {path cycles {omit {}}} {
    set vdd 1.8
    set ce "0 0"
    set wen "0 0"
    set strobe "0 0"
    set last [dict create ce 0 wen 0]
    set k 0
    foreach cycle $cycles {
        lassign $cycle c w peak
        set edge [expr {5e-9 + 20e-9 * $k}]
        foreach {name value} [list ce $c wen $w] {
            set level [expr {$value ? $vdd : -0.4e-3}]
            append $name " [expr {$edge - 3e-9}] [dict get $last $name] [expr {$edge - 2.9e-9}] $level"
            dict set last $name $level
        }
        append strobe " [expr {$edge + 4e-9}] 0 [expr {$edge + 4.5e-9}] $peak [expr {$edge + 5e-9}] $peak [expr {$edge + 5.5e-9}] 0"
        incr k
    }
    set stop [expr {5e-9 + 20e-9 * $k + 1e-9}]
    set file [open $path w]
    puts $file "strobe peak measure test"
    foreach name {ce wen strobe} {
        puts $file "v$name $name 0 pwl([set $name])"
        puts $file "r$name $name 0 1meg"
    }
    puts $file ".control"
    puts $file "tran 0.1n $stop"
    puts $file "let vdd_level = $vdd"
    puts $file "let strobe_first_edge = 5e-9"
    puts $file "let strobe_period = 20e-9"
    foreach {vector node} {strobe_in strobe strobe_ce ce strobe_wen wen} {
        if {$vector ni $omit} {
            puts $file "let $vector = v($node)"
        }
    }
    puts $file ".include [file join $::root benches strobe_peak.ctl]"
    puts $file ".endc"
    puts $file ".end"
    close $file
}

# Run a deck and return its "name = number" figures
proc figures {path} {
    set result [dict create]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        dict set result error 1
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Compare one case; want is a dict of figures, and a figure set to "none" must be absent
proc check {name cycles want {omit {}}} {
    global work failures
    set path [file join $work $name.sp]
    write_deck $path $cycles $omit
    set got [figures $path]
    set errors {}
    dict for {figure value} $want {
        if {$value eq "none"} {
            if {[dict exists $got $figure]} {
                lappend errors "$figure = [dict get $got $figure], expected none"
            }
        } elseif {![dict exists $got $figure]} {
            lappend errors "$figure missing"
        } elseif {abs([dict get $got $figure] - $value) > 0.01 * abs($value) + 1e-9} {
            lappend errors "$figure = [dict get $got $figure], expected $value"
        }
    }
    if {[llength $errors]} {
        puts "test_strobe_peak: $name FAILED: [join $errors {; }]"
        incr failures
    } else {
        puts "test_strobe_peak: $name passed"
    }
}

# runt in the second read; a low pulse in a write and a tall one in an idle cycle are ignored
check runt_first {{0 0 1.9} {1 0 1.8} {1 0 1.2} {1 1 0.3} {1 0 1.7}} \
    {strobe_reads 3 strobe_peak_pct 66.667}

# the same runt in the last read
check runt_last {{0 0 1.9} {1 0 1.8} {1 0 1.7} {1 1 0.3} {1 0 1.2}} \
    {strobe_reads 3 strobe_peak_pct 66.667}

# a read with no strobe at all
check no_strobe {{1 1 0} {1 0 1.8} {1 0 0}} \
    {strobe_reads 2 strobe_peak_pct 0}

# no read cycle: no figure
check no_read {{0 0 1.8} {1 1 1.8}} \
    {strobe_reads 0 strobe_peak_pct none}

# missing strobe vector: no figure
check missing_strobe {{0 0 0} {1 0 1.8}} \
    {strobe_peak_pct none} {strobe_in}

# missing WEN vector: no figure
check missing_wen {{0 0 0} {1 0 1.8}} \
    {strobe_peak_pct none} {strobe_wen}

puts "test_strobe_peak: [expr {$failures == 0 ? "passed" : "$failures failed"}]"
exit [expr {$failures > 0}]
