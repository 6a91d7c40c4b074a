#!/usr/bin/env tclsh
# Core element check

# Walk goa5t_core down to the kit's devices and refuse every element that is
# not a kit device or a wire load: an ideal source, a behavioural or
# controlled source, a switch, an XSPICE model or a device model of our own.
# The cases in tests/cases/core_elements run first, so that a walker that
# misses a level or passes a broken netlist fails here.
set root [file dirname [file dirname [file normalize [info script]]]]
set failures 0

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Split netlists into subcircuits, name -> {pins lines}, added to those given
proc read_subcircuits {paths {definitions {}}} {
    foreach path $paths {
        if {![file readable $path]} {
            error "$path is missing"
        }
        set text [regsub -all {\n\+} [read_text $path] { }]
        set current {}
        foreach line [split $text \n] {
            set line [string trim [regsub {(\s\$\s|;).*$} $line {}]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set card [lindex $words 0]
            if {$card eq ".subckt"} {
                if {$current ne ""} {
                    error "$path: .subckt [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$path: .subckt with no name"
                }
                if {[dict exists $definitions $current]} {
                    error "$path: $current is defined twice"
                }
                set pins {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || $word eq "params:"} break
                    lappend pins $word
                }
                dict set definitions $current [dict create pins $pins lines {}]
            } elseif {$card eq ".ends"} {
                if {$current eq ""} {
                    error "$path: .ends with no open .subckt"
                }
                set current {}
            } elseif {$current ne ""} {
                dict with definitions $current {
                    lappend lines $words
                }
            }
        }
        if {$current ne ""} {
            error "$path: $current is not closed"
        }
    }
    return $definitions
}

# Judge one subcircuit and everything below it, once per definition.
# Returns {devices loads problems}.
proc walk {definitions name {stack {}}} {
    global walked
    if {[info exists walked($name)]} {
        return $walked($name)
    }
    if {$name in $stack} {
        return [list 0 0 [list "$name instantiates itself"]]
    }
    set devices 0
    set loads 0
    set problems {}
    foreach words [dict get $definitions $name lines] {
        set element [lindex $words 0]
        switch -glob -- $element {
            x* {
                set arguments {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    lappend arguments $word
                }
                set model [lindex $arguments end]
                set nodes [lrange $arguments 0 end-1]
                if {[llength $arguments] < 2} {
                    lappend problems "$name: $element has no nodes or no subcircuit"
                } elseif {[string match sky130_fd_pr__* $model]} {
                    incr devices
                } elseif {![dict exists $definitions $model]} {
                    lappend problems "$name: $element calls $model, which has no definition"
                } elseif {[llength $nodes] != [llength [dict get $definitions $model pins]]} {
                    lappend problems "$name: $element gives [llength $nodes] nodes to $model, which has [llength [dict get $definitions $model pins]] pins"
                } else {
                    lassign [walk $definitions $model [concat $stack $name]] below_devices below_loads below_problems
                    incr devices $below_devices
                    incr loads $below_loads
                    lappend problems {*}$below_problems
                }
            }
            [cr]* {
                if {[llength $words] < 4} {
                    lappend problems "$name: $element has no value"
                } elseif {[regexp {[vi]\(} [join $words]]} {
                    lappend problems "$name: $element is a behavioural element, with a value that follows a node or a branch"
                } else {
                    incr loads
                }
            }
            [vi]* {
                lappend problems "$name: $element is an ideal source"
            }
            [befgh]* {
                lappend problems "$name: $element is a behavioural or controlled source"
            }
            [sw]* {
                lappend problems "$name: $element is an ideal switch"
            }
            a* {
                lappend problems "$name: $element is an XSPICE model"
            }
            .param {}
            .model {
                lappend problems "$name: its own device model [lindex $words 1]"
            }
            .* {
                lappend problems "$name: the card $element is not expected in a block"
            }
            default {
                lappend problems "$name: $element is neither a kit device nor a wire load"
            }
        }
    }

    # Report each fault once, however many instances lead to it
    set problems [lsort -unique $problems]
    set walked($name) [list $devices $loads $problems]
    return $walked($name)
}

# Check one hierarchy over the kit's cells and the given netlists; returns
# {devices loads problems}
proc check_hierarchy {top paths} {
    global walked kit_definitions
    array unset walked
    if {[catch {read_subcircuits $paths $kit_definitions} definitions]} {
        return [list 0 0 [list $definitions]]
    }
    set top [string tolower $top]
    if {![dict exists $definitions $top]} {
        return [list 0 0 [list "no definition of $top"]]
    }
    return [walk $definitions $top]
}

# Find the kit's standard cells
if {![info exists ::env(PDK_ROOT)]} {
    puts "check_core_elements: FAILED, PDK_ROOT is not set"
    exit 1
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {read_subcircuits [list $kit]} kit_definitions]} {
    puts "check_core_elements: FAILED, the kit's standard cell netlist: $kit_definitions"
    exit 1
}

# Run the cases: a clean case states its counts, a broken one its reason
set cases [lsort [glob -nocomplain -directory [file join $root tests cases core_elements] *.sp]]
if {[llength $cases] == 0} {
    puts "check_core_elements: FAILED, no cases in tests/cases/core_elements"
    incr failures
}
foreach path $cases {
    set case [file rootname [file tail $path]]
    set top {}
    set expect {}
    set reason {}
    foreach line [split [read_text $path] \n] {
        regexp {^\*\s*top\s+(\S+)\s*$} $line -> top
        if {[regexp {^\*\s*expect\s+devices\s+(\d+)\s+loads\s+(\d+)\s*$} $line -> expect_devices expect_loads]} {
            set expect [list $expect_devices $expect_loads]
        }
        regexp {^\*\s*must_fail\s+(.+?)\s*$} $line -> reason
    }
    if {$top eq "" || ($expect eq "") == ($reason eq "")} {
        puts "check_core_elements: case $case FAILED, it needs a top and either an expectation or a reason"
        incr failures
        continue
    }
    lassign [check_hierarchy $top [list $path]] devices loads problems
    if {$reason ne ""} {
        if {[llength $problems] == 0} {
            puts "check_core_elements: case $case FAILED, a broken netlist was accepted"
            incr failures
        } elseif {![regexp -- $reason [join $problems \n]]} {
            puts "check_core_elements: case $case FAILED, refused for another reason than \"$reason\": [join $problems {; }]"
            incr failures
        } else {
            puts "check_core_elements: case $case refused as it must be ([join $problems {; }])"
        }
    } elseif {[llength $problems]} {
        puts "check_core_elements: case $case FAILED: [join $problems {; }]"
        incr failures
    } elseif {[list $devices $loads] ne $expect} {
        puts "check_core_elements: case $case FAILED, $devices devices and $loads loads, expected [join $expect { and }]"
        incr failures
    } else {
        puts "check_core_elements: case $case passed, $devices devices and $loads loads"
    }
}

# Check goa5t_core over its schematic netlists. Column 15's extraction is
# written by signoff during its run and is not read here.
set paths [list [file join $root spice goa5t_core.spice]]
set netlists [lsort [glob -nocomplain -directory [file join $root build xschem] goa5t_*.spice]]
if {[llength $netlists] == 0} {
    puts "check_core_elements: FAILED, build/xschem holds no netlists (run make netlist)"
    exit 1
}
lappend paths {*}$netlists
puts "check_core_elements: walking goa5t_core over [llength $netlists] block netlists and the kit's cells"
lassign [check_hierarchy goa5t_core $paths] devices loads problems
foreach problem $problems {
    puts "check_core_elements: goa5t_core FAILED, $problem"
    incr failures
}
if {[llength $problems] == 0} {
    puts "check_core_elements: goa5t_core holds $devices kit devices and $loads wire loads, and nothing else"
}

puts "check_core_elements: $failures failures"
exit [expr {$failures > 0}]
