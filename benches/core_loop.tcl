# ---------------------------------------------------------------------------
# core_loop.tcl  loop gain of the extracted core
# ---------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench core_loop
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]
source [file join $root tcl netlist.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    require_env $name
}
set folder $env(SIGNOFF_DIR)

# ---------------------------------------------------------------------------
# Opened core
# ---------------------------------------------------------------------------

# The OTA's inverting gates are the only MOS gates on VG in the drawn core.
if {[catch {netlist::break_gate [textfile::read $env(SIGNOFF_NETLIST)] core VG GATE} broken]} {
    fail $broken
}
lassign $broken text moved
puts "gates_moved = $moved"
textfile::write [file join $folder core_open.spice] $text

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

ngrun::write_deck $folder [file join $root benches core_loop.sp] $env(SIGNOFF_HEADER) core_open.spice $root

if {[catch {ngrun::run $folder $env(PDK_ROOT)} log]} {
    fail $log
}
if {![regexp -line {^pm_deg = \S+$} $log]} {
    fail "no pm_deg in run.log"
}
