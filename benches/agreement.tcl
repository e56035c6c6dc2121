# ---------------------------------------------------------------------------
# agreement.tcl  model against transistors on the reduced conversion
# ---------------------------------------------------------------------------
#   tclsh benches/agreement.tcl ?-kit?
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench agreement
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl frontend.tcl]

# The transistor run is the stand-in on derived cards, or with -kit the
# same deck on the kit's own HV cards.
set kit [expr {$argv eq "-kit"}]
if {!$kit && $argv ne ""} {
    fail "usage: tclsh benches/agreement.tcl ?-kit?"
}
set folder [require_env SIGNOFF_DIR]
require_env SIGNOFF_IMBALANCE

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Each run gets its own folder and prints m3 among its figures.
proc m3_of {name command} {
    global env folder root
    set run [file join $folder $name]
    file mkdir $run
    set env(SIGNOFF_DIR) $run
    set status [catch {exec {*}$command 2>@1} output]
    set env(SIGNOFF_DIR) $folder
    set log [file join $run $name.out]
    textfile::write $log $output
    if {$status} {
        set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
        fail "$name run failed, see $log: [lindex $lines end]"
    }
    if {![regexp -line {^m3 = (\S+)$} $output -> m3] || ![string is double -strict $m3]} {
        fail "$name run printed no m3, see $log"
    }
    return $m3
}

cd $root
set model [m3_of model [list tclsh benches/model.tcl -reduced]]
set command [list tclsh benches/standin.tcl conversion]
if {$kit} {
    lappend command -kit
}
lappend command -post benches/conversion_post.tcl
set transistors [m3_of transistors $command]

puts [format "m3_model = %.8f" $model]
puts [format "m3_transistors = %.8f" $transistors]
puts [format "m3_diff_ppm = %.3f" [expr {abs($model - $transistors) / $frontend::full_scale * 1e6}]]
