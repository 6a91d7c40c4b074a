#!/usr/bin/env tclsh
# Read path sizes of the mismatch bench

# The mismatch bench copies the cell's on devices and the column's periphery
# into each read path, lumps fifteen column-mates into one N1, and stands
# capacitors measured at fixed sizes for the other off devices. Check every
# copied size, every size a capacitor was measured at and every measured
# value, so that a resized column cannot leave the bench behind.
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

# Compare the copied devices one to one
set copied {
    cell XMP2 cell XMN1 cell XMN3
    column XMPW column XMNA column XMNB column XMCLAMP column XMPCH column XMEVAL
}
foreach {source name} $copied {
    set netlist [set $source]
    if {![dict exists $netlist $name] || ![dict exists $path $name]} {
        puts "check_read_path: $name FAILED, missing from the $source or the deck"
        incr failures
        continue
    }
    check $name [dict get $path $name] [dict get $netlist $name]
}

# Compare the column-mates with fifteen times the cell's N1
if {![dict exists $cell XMN1] || ![dict exists $path XMATES1]} {
    puts "check_read_path: XMATES1 FAILED, missing from the cell or the deck"
    incr failures
} else {
    lassign [dict get $cell XMN1] model width length area perimeter
    check XMATES1 [dict get $path XMATES1] \
        [list $model [expr {15 * $width}] $length [expr {15 * $area}] [expr {15 * $perimeter}]]
}

# Compare the off devices with the sizes and values that the deck's capacitors were measured at
set measured {
    cp1 2.66f cell XMP1 {sky130_fd_pr__pfet_01v8 3.0 0.29 0.87 6.58}
    cn2 1.16f cell XMN2 {sky130_fd_pr__nfet_01v8_lvt 1.5 0.2 0.435 3.58}
    cblb 29.2f cell XMN3 {sky130_fd_pr__nfet_01v8_lvt 2.5 0.15 0.725 5.58}
    cwe 0.94f column XMPS {sky130_fd_pr__pfet_01v8 2.0 0.15 0.58 4.58}
}
set capacitors [dict create]
foreach line [split $path_text \n] {
    if {[regexp -nocase {^\s*(c\w+)\s+\S+\s+\S+\s+(\S+)} $line -> name value]} {
        dict set capacitors [string tolower $name] $value
    }
}
foreach {capacitor value source name sizes} $measured {
    set netlist [set $source]
    if {![dict exists $netlist $name]} {
        puts "check_read_path: $name FAILED, missing from the $source"
        incr failures
        continue
    }
    check "$name (capacitor)" [dict get $netlist $name] $sizes
    if {![dict exists $capacitors $capacitor]} {
        puts "check_read_path: $capacitor FAILED, missing from the deck"
        incr failures
        continue
    }
    check $capacitor [dict get $capacitors $capacitor] $value
}

# Refuse an ideal switch or behavioural source in the read path
foreach line [split $path_text \n] {
    if {[regexp -nocase {^\s*([sbwefgh]\w*)\s} $line -> name]} {
        puts "check_read_path: $name FAILED, an ideal element stands in the read path"
        incr failures
    }
}
if {[regexp -nocase {\.model\s+\S+\s+c?sw\M} $deck]} {
    puts "check_read_path: FAILED, the deck defines a switch model"
    incr failures
}

puts "check_read_path: $failures failures"
exit [expr {$failures > 0}]
