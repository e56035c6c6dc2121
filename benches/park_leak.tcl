# ---------------------------------------------------------------------------
# park_leak.tcl  released park switch leakage into VG
# ---------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench park_leak
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]
source [file join $root tcl netlist.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    require_env $name
}
set folder $env(SIGNOFF_DIR)

# ---------------------------------------------------------------------------
# Core with switch A's VG end on a port of its own
# ---------------------------------------------------------------------------

if {[catch {netlist::break_channel [textfile::read $env(SIGNOFF_NETLIST)] core PARK VG VGPARK} edited]} {
    fail $edited
}
lassign $edited text moved
puts "ends_moved = $moved"
textfile::write [file join $folder core_park.spice] $text

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

ngrun::write_deck $folder [file join $root benches park_leak.sp] $env(SIGNOFF_HEADER) core_park.spice $root

if {[catch {ngrun::run $folder $env(PDK_ROOT)} log]} {
    fail $log
}
if {![regexp -line {^ileak_max_fa = \S+$} $log]} {
    fail "no ileak_max_fa in run.log"
}
