#!/usr/bin/env tclsh
# Top subcircuit only

if {$argc != 2} {
    puts stderr "usage: top_subckt.tcl NETLIST OUTPUT"
    exit 2
}
lassign $argv source target

set in [open $source r]
set text [read $in]
close $in

# keep the first subcircuit, drop the children xschem expands after it
set lines {}
set inside 0
set done 0
foreach line [split $text \n] {
    if {!$inside && [regexp -nocase {^\.subckt\s} $line]} {
        set inside 1
    }
    if {$inside} {
        lappend lines $line
        if {[regexp -nocase {^\.ends} $line]} {
            set done 1
            break
        }
    }
}
if {!$done} {
    puts stderr "top_subckt.tcl: no complete .subckt in $source"
    exit 1
}

set out [open $target w]
puts $out "* Netlisted by xschem from [file tail [file rootname $source]].sch"
puts $out [join $lines \n]
close $out
