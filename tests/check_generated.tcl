#!/usr/bin/env tclsh
# Generated schematic check

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build generated]
set failures 0

proc bytes {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    return $data
}

# Run every generator into a scratch folder
file delete -force $scratch
file mkdir $scratch
set generators [lsort [glob -nocomplain -directory [file join $root xschem] gen_*.tcl]]
if {[llength $generators] == 0} {
    puts "check_generated: FAILED, no generator in xschem/"
    incr failures
}
foreach generator $generators {
    puts "check_generated: running [file tail $generator]"
    if {[catch {exec tclsh $generator $scratch} message]} {
        puts "check_generated: [file tail $generator] FAILED: $message"
        incr failures
    }
}

# Compare each output with its committed copy
set written [lsort [glob -nocomplain -tails -directory $scratch *]]
if {[llength $written] == 0} {
    puts "check_generated: FAILED, the generators wrote nothing"
    incr failures
}
foreach name $written {
    set committed [file join $root xschem $name]
    if {![file exists $committed]} {
        puts "check_generated: $name FAILED, generated but not committed"
        incr failures
    } elseif {[bytes [file join $scratch $name]] ne [bytes $committed]} {
        puts "check_generated: $name FAILED, differs from its generator's output"
        incr failures
    } else {
        puts "check_generated: $name matches its generator"
    }
}

# Check that every file marked as generated has a generator
foreach path [lsort [glob -directory [file join $root xschem] *.sch *.sym]] {
    set name [file tail $path]
    if {[regexp {xschem/gen_\w+\.tcl} [bytes $path]] && $name ni $written} {
        puts "check_generated: $name FAILED, marked as generated but no generator wrote it"
        incr failures
    }
}

puts "check_generated: $failures failures"
exit [expr {$failures > 0}]
