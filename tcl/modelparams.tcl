# ------------------------------------------------------------------------------
# modelparams.tcl  copy the model's parameter files out of a run
# ------------------------------------------------------------------------------

lassign $argv run target
if {$run eq "" || $target eq ""} {
    error "usage: tclsh tcl/modelparams.tcl RUN_FOLDER TARGET_FOLDER"
}
set corners {tt ss_cold ss_hot ff_hot fs_lv_cold}
# The commit of the clone that the run was made in
set commit [string trim [exec git -C $run rev-parse --short HEAD]]

# Every corner is checked before any file is written.
set texts [dict create]
foreach corner $corners {
    set path [file join $run spec model $corner params.txt]
    if {![file readable $path]} {
        error "modelparams: $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[lindex $lines 0] ne "# kernelhold model parameters"} {
        error "modelparams: $path is not a parameter file"
    }
    if {[lindex $lines end] ne "end"} {
        error "modelparams: $path is truncated"
    }
    if {![regexp -line "^corner\\s+$corner\$" [join $lines "\n"]]} {
        error "modelparams: $path is not of corner $corner"
    }
    set note "# Written by tcl/model.tcl in run folder [file tail [file normalize $run]] on commit\
        $commit and copied by make model-params. Do not edit."
    dict set texts $corner [join [linsert $lines 1 $note] "\n"]
}

file mkdir $target
foreach corner $corners {
    set channel [open [file join $target $corner.params] w]
    puts $channel [dict get $texts $corner]
    close $channel
}
puts "modelparams: [llength $corners] parameter files in $target"
