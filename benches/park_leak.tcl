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

# Moves the source or drain on NET of every MOS in SUBCKT whose gate is GATE
# to a new port PORT. Returns the edited text and the number of terminals moved.
proc move_channel_end {text subckt gate net port} {
    set result {}
    set inside 0
    set found 0
    set moved 0
    foreach card [netlist::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            incr found
            lappend result "$card $port"
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {$inside && [regexp {^[xm]} $first]
            && [lsearch -exact $netlist::mos_models [string tolower [lindex $words 5]]] >= 0
            && [lindex $words 2] eq $gate} {
            foreach end {1 3} {
                if {[lindex $words $end] eq $net} {
                    lset words $end $port
                    incr moved
                }
            }
            set card [join $words " "]
        }
        lappend result $card
    }
    if {$found != 1} {
        error "expected one subcircuit $subckt, found $found"
    }
    if {$moved == 0} {
        error "no MOS gated by $gate touches $net in $subckt"
    }
    return [list [join $result \n] $moved]
}

# ---------------------------------------------------------------------------
# Core with switch A's VG end on a port of its own
# ---------------------------------------------------------------------------

if {[catch {move_channel_end [textfile::read $env(SIGNOFF_NETLIST)] core PARK VG VGPARK} edited]} {
    fail $edited
}
lassign $edited text moved
puts "ends_moved = $moved"
textfile::write [file join $folder core_park.spice] $text

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

set body [split [textfile::read [file join $root benches park_leak.sp]] \n]
set deck [list [lindex $body 0] [textfile::read $env(SIGNOFF_HEADER)] ".include core_park.spice"]
lappend deck [string map [list {$ROOT} $root] [join [lrange $body 1 end] \n]]
textfile::write [file join $folder run.sp] [join $deck \n]

if {[catch {ngrun::run $folder $env(PDK_ROOT)} log]} {
    fail $log
}
if {![regexp -line {^ileak_max_fa = \S+$} $log]} {
    fail "no ileak_max_fa in run.log"
}
