#!/usr/bin/env tclsh
# Read path sizes of the mismatch bench

# The mismatch bench copies the periphery of goa5t_column into each read path
# and lumps fifteen column-mates into one N1 and one N3. Check every copied
# size against the netlisted column and cell, so that a resized column cannot
# leave the bench behind.
set root [file dirname [file dirname [file normalize [info script]]]]
set failures 0

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# collect NAME -> {model W L ad pd} from the device lines of a netlist text
proc devices {text} {
    set result [dict create]
    set text [regsub -all {\n\+} $text { }]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+)(.*)$} $line -> name model rest]} {
            set sizes {}
            foreach key {W L ad pd} {
                if {![regexp -nocase "\\m${key}=(\[0-9.eE+-\]+)" $rest -> value]} {
                    error "$name has no $key"
                }
                lappend sizes $value
            }
            dict set result [string toupper $name] [list $model {*}$sizes]
        }
    }
    return $result
}

proc check {label got want} {
    global failures
    if {[llength $got] != [llength $want]} {
        puts "check_read_path: $label FAILED, $got against $want"
        incr failures
        return
    }
    foreach a $got b $want {
        if {[string is double -strict $b] ? abs($a - $b) > 1e-6 * max(abs($b), 1) : $a ne $b} {
            puts "check_read_path: $label FAILED, $got against $want"
            incr failures
            return
        }
    }
    puts "check_read_path: $label matches"
}

# Read the netlists and the deck's read path
set netlists [file join $root build xschem]
foreach name {goa5t_column goa5t_bitcell} {
    set path [file join $netlists $name.spice]
    if {![file exists $path]} {
        puts "check_read_path: FAILED, $path is missing (run make netlist)"
        exit 1
    }
}
set column [devices [read_text [file join $netlists goa5t_column.spice]]]
set cell [devices [read_text [file join $netlists goa5t_bitcell.spice]]]
set deck [read_text [file join $root benches mismatch_read.sp]]
if {![regexp {\.subckt read_path .*?\.ends} $deck path_text]} {
    puts "check_read_path: FAILED, no read_path subcircuit in the deck"
    exit 1
}
set path [devices $path_text]

# Compare the column's periphery one to one
foreach name {XMPS XMPW XMNA XMNB XMCLAMP XMPCH XMEVAL} {
    if {![dict exists $column $name] || ![dict exists $path $name]} {
        puts "check_read_path: $name FAILED, missing from the column or the deck"
        incr failures
        continue
    }
    check $name [dict get $path $name] [dict get $column $name]
}

# Compare the column-mates with fifteen times the cell's N1 and N3
foreach {mates device} {XMATES1 XMN1 XMATES3 XMN3} {
    if {![dict exists $cell $device] || ![dict exists $path $mates]} {
        puts "check_read_path: $mates FAILED, missing from the cell or the deck"
        incr failures
        continue
    }
    lassign [dict get $cell $device] model width length area perimeter
    check $mates [dict get $path $mates] \
        [list $model [expr {15 * $width}] $length [expr {15 * $area}] [expr {15 * $perimeter}]]
}

puts "check_read_path: $failures failures"
exit [expr {$failures > 0}]
