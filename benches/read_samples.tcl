# Strobed read samples shared by the column and drift read counts

# Return the lines of a sample file, or stop when it cannot be read
proc sample_lines {tool path} {
    if {![file readable $path]} {
        puts stderr "$tool: no samples in $path"
        exit 1
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    return $lines
}

# Turn the flop outputs and strobe peaks of one read into the bit read at
# each code, or "-" where that code's strobe never rose. An empty result
# means a value that is not a number.
proc strobed_bits {outputs strobes supply} {
    set bits {}
    foreach q $outputs strobe $strobes {
        if {![string is double -strict $q] || ![string is double -strict $strobe]} {
            return {}
        }
        if {$strobe > $supply / 2.0} {
            lappend bits [expr {$q > $supply / 2.0 ? 1 : 0}]
        } else {
            lappend bits -
        }
    }
    return $bits
}

# Calibrate as goa5t_cal does on its read of 0: first passing code plus one
# guard step, saturating at 7, and 7 when no code passes. A code without a
# strobe fails, as the core's flop would keep the failed read of the code
# before it. Returns the first passing code (-1 for none) and the code.
proc calibrated_code {bits} {
    set first [lsearch -exact $bits 0]
    return [list $first [expr {$first < 0 ? 7 : min($first + 1, 7)}]]
}
