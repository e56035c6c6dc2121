# ---------------------------------------------------------------------------
# netlist.tcl  reads and edits flat SPICE netlists
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval netlist {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# Continuation lines joined, comments kept as they are
proc netlist::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim $rest]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# SPICE number with its scale suffix; trailing unit letters are dropped
proc netlist::value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $word -> number suffix]} {
        error "not a number: '$word'"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    return [expr {double($number)}]
}

# Moves terminals of the MOS devices in SUBCKT to a new port PORT. pick is
# a command that gets a device's words (name, drain, gate, source, bulk,
# model) and returns the positions to move. Returns the edited text and the
# number of terminals moved, and fails with NOTHING when none was.
proc netlist::move_terminals {text subckt port pick nothing} {
    variable mos_models
    set result {}
    set inside 0
    set found 0
    set moved 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            incr found
            if {[lsearch -exact [lrange $words 2 end] $port] >= 0} {
                error "$subckt already has a port $port"
            }
            lappend result "$card $port"
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {$inside && [regexp {^[xm]} $first]
            && [lsearch -exact $mos_models [string tolower [lindex $words 5]]] >= 0} {
            set positions [{*}$pick $words]
            foreach position $positions {
                lset words $position $port
                incr moved
            }
            if {[llength $positions]} {
                set card [join $words " "]
            }
        }
        lappend result $card
    }
    if {$found != 1} {
        error "expected one subcircuit $subckt, found $found"
    }
    if {$moved == 0} {
        error $nothing
    }
    return [list [join $result \n] $moved]
}

# Moves the gate of every MOS in SUBCKT that sits on NET to a new port PORT.
proc netlist::break_gate {text subckt net port} {
    move_terminals $text $subckt $port \
        [list apply {{net words} {expr {[lindex $words 2] eq $net ? 2 : {}}}} $net] \
        "no MOS gate on $net in $subckt"
}

# Moves the drain or source on NET of every MOS in SUBCKT gated by GATE to a
# new port PORT.
proc netlist::break_channel {text subckt gate net port} {
    move_terminals $text $subckt $port \
        [list apply {{gate net words} {
            if {[lindex $words 2] ne $gate} {
                return {}
            }
            lmap end {1 3} {expr {[lindex $words $end] eq $net ? $end : [continue]}}
        }} $gate $net] \
        "no MOS gated by $gate touches $net in $subckt"
}

# Capacitance from NET to every other net, summed over the capacitor cards,
# as a dictionary of net and farads. Net names are compared and returned in
# upper case, since the extraction writes inner nets in lower case.
proc netlist::capacitance {text net} {
    set result [dict create]
    set net [string toupper $net]
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {![regexp -nocase {^c} [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        lassign $words name plus minus value
        set plus  [string toupper $plus]
        set minus [string toupper $minus]
        if {$plus eq $net} {
            set other $minus
        } elseif {$minus eq $net} {
            set other $plus
        } else {
            continue
        }
        if {$other eq $net} {
            continue
        }
        if {![dict exists $result $other]} {
            dict set result $other 0.0
        }
        dict set result $other [expr {[dict get $result $other] + [value $value]}]
    }
    return $result
}
