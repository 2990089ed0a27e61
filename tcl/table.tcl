# ------------------------------------------------------------------------------
# table.tcl  readers for testbench tables and waveforms
# ------------------------------------------------------------------------------

namespace eval table {
    namespace export read wave
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc table::number {text where} {
    if {![string is double -strict $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "$where: '$text' is not a finite number"
    }
    return $value
}

proc table::lines {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [split [string trimright $text "\n"] "\n"]
}

# ------------------------------------------------------------------------------
# Deck tables
# ------------------------------------------------------------------------------

# A deck writes "# kernelhold table NAME", "# columns ...", rows, and
# "# end N" last, so a run that stopped early leaves no end line.
proc table::read {path name columns} {
    set lines [lines $path]
    if {[lindex $lines 0] ne "# kernelhold table $name"} {
        error "$path: not a $name table"
    }
    if {[lindex $lines 1] ne "# columns $columns"} {
        error "$path: columns are not '$columns'"
    }
    set width [llength $columns]
    set rows {}
    set count -1
    foreach line [lrange $lines 2 end] {
        if {$count >= 0} {
            error "$path: text after the end line"
        }
        if {[regexp {^# end (\d+)$} $line -> count]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: row '$line' has [llength $fields] fields, not $width"
        }
        set row {}
        foreach field $fields column $columns {
            lappend row [number $field "$path, column $column"]
        }
        lappend rows $row
    }
    if {$count < 0} {
        error "$path: truncated, no end line"
    }
    if {$count != [llength $rows]} {
        error "$path: truncated, [llength $rows] rows where the end line says $count"
    }
    return $rows
}

# One column of a row list, by name.
proc table::column {rows columns name} {
    set index [lsearch -exact $columns $name]
    if {$index < 0} {
        error "no column $name"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Waveforms from wrdata
# ------------------------------------------------------------------------------

# Numeric rows of a wrdata table from line index first on, each of width
# fields. Blank lines are skipped, and line numbers count from 1.
proc table::numbers {path lines first width} {
    set rows {}
    set number $first
    foreach line [lrange $lines $first end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path: line $number has [llength $fields] fields, not $width"
        }
        lappend rows [lmap field $fields {number $field "$path, line $number"}]
    }
    return $rows
}

# wrdata writes a scale and a value column for each vector. Returns the
# scale followed by one list per vector.
proc table::wave {path vectors} {
    set scale {}
    set traces [lrepeat $vectors {}]
    foreach row [numbers $path [lines $path] 0 [expr {2 * $vectors}]] {
        lappend scale [lindex $row 0]
        for {set k 0} {$k < $vectors} {incr k} {
            lset traces $k end+1 [lindex $row [expr {2 * $k + 1}]]
        }
    }
    if {[llength $scale] < 2} {
        error "$path: fewer than two points"
    }
    rising $path $scale
    return [list $scale {*}$traces]
}

proc table::rising {path scale} {
    set previous -Inf
    foreach point $scale {
        if {$point <= $previous} {
            error "$path: scale does not rise"
        }
        set previous $point
    }
}

# wrdata with wr_vecnames and wr_singlescale writes a header of names, the
# scale first. Returns a dict of name to values, the scale under its own name.
proc table::named {path} {
    set lines [lines $path]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path: no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: header holds a number, '$name', not a name"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a vector name appears twice"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    foreach row [numbers $path $lines 1 $width] {
        for {set k 0} {$k < $width} {incr k} {
            lset columns $k end+1 [lindex $row $k]
        }
    }
    set scale [lindex $columns 0]
    if {[llength $scale] < 2} {
        error "$path: fewer than two points"
    }
    rising $path $scale
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}
