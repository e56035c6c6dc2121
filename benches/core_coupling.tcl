# ---------------------------------------------------------------------------
# core_coupling.tcl  X and VG coupling to the control lines
# ---------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench core_coupling
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl netlist.tcl]

if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
    fail "SIGNOFF_NETLIST is not set"
}
set text [textfile::read $env(SIGNOFF_NETLIST)]
if {![regexp -nocase -line {^\.subckt\s+core\s} $text]} {
    fail "no subcircuit core in $env(SIGNOFF_NETLIST)"
}

# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

set lines {}
for {set piece 0} {$piece <= 8} {incr piece} {
    lappend lines P$piece P${piece}B
}
for {set unit 1} {$unit <= 4} {incr unit} {
    lappend lines SEL$unit SEL${unit}B
}
lappend lines UP UPB DN DNB S1 S2 PARK PARKB BUSA BUSB

# S1 and S2 are gated onto X, and S2 onto VG, at their own switches
set own {X {S1 S2} VG {S2}}

# ---------------------------------------------------------------------------
# Capacitance in aF
# ---------------------------------------------------------------------------

foreach net {X VG} {
    set caps($net) [netlist::capacitance $text $net]
    if {![dict size $caps($net)]} {
        fail "no capacitor on $net: the netlist holds no parasitics"
    }
}

proc attofarads {caps other} {
    if {![dict exists $caps $other]} {
        return 0.0
    }
    return [expr {[dict get $caps $other] * 1e18}]
}

set worst 0.0
foreach net {X VG} {
    foreach line $lines {
        set value [attofarads $caps($net) $line]
        puts [format "%s_%s_af = %.1f" [string tolower $net] [string tolower $line] $value]
        if {[lsearch -exact [dict get $own $net] $line] < 0 && $value > $worst} {
            set worst $value
        }
    }
}
puts [format "shielded_worst_af = %.1f" $worst]

# Ci left plates against X, which the rotation of the pairs cancels
for {set unit 1} {$unit <= 4} {incr unit} {
    puts [format "x_l%d_af = %.1f" $unit [attofarads $caps(X) L$unit]]
}
