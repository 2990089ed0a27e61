# ------------------------------------------------------------------------------
# demo.tcl  prints input against held current from a lin table
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {table bestfit} {
    source [file join $root tcl $library.tcl]
}

set columns {level in_na out_na t_ns gate_v vdd_v}
set rows [table::read [lindex $argv 0] lin $columns]
lassign [bestfit::check $rows $columns] deviation where slope intercept

puts [format "%10s %12s %12s %10s" "input nA" "held nA" "line nA" "dev nA"]
foreach row [lsort -real -index 1 $rows] {
    lassign $row level input output
    set line [expr {$intercept + $slope * $input}]
    puts [format "%10.1f %12.3f %12.3f %10.3f" $input $output $line [expr {$output - $line}]]
}
puts [format "gain %.6f, offset %.3f nA, worst deviation %.3f nA at %.0f nA" \
    $slope $intercept $deviation $where]
