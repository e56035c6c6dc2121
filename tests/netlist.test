# ---------------------------------------------------------------------------
# netlist.test  tcltest cases for the netlist reader
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl netlist.tcl]
source [file join [file dirname $here] tcl textfile.tcl]
set flat [textfile::read [file join $here cases flat_core.spice]]

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

test value-suffixes {scale suffixes, with and without units} -body {
    list [near [netlist::value 1.5f] 1.5e-15] [near [netlist::value 0.076fF] 7.6e-17] \
        [near [netlist::value 2meg] 2e6] [near [netlist::value 3m] 3e-3] \
        [near [netlist::value 1e-15] 1e-15] [near [netlist::value 10k] 1e4]
} -result {1 1 1 1 1 1}

test value-garbled {a word that is no number fails} -body {
    netlist::value 1.5.f
} -returnCodes error -match glob -result {not a number*}

# ---------------------------------------------------------------------------
# Gate break
# ---------------------------------------------------------------------------

test break-count {only gates on the net, in the named subcircuit} -body {
    lindex [netlist::break_gate $flat core VG GATE] 1
} -result 2

test break-port {the new port ends the subcircuit line} -body {
    set text [lindex [netlist::break_gate $flat core VG GATE] 0]
    lindex [split $text \n] 1
} -result {.subckt core VDDA VSS VG VINT S1 S2 GATE}

test break-devices {drains and capacitors on the net stay} -body {
    set text [lindex [netlist::break_gate $flat core VG GATE] 0]
    list [regexp -line {^X0 foldn GATE tail tail } $text] \
        [regexp -line {^X2 VG GATE a VSS } $text] \
        [regexp -line {^X3 X S2 VG VSS } $text] \
        [regexp -line {^X4 VG VINT cap_cmim } $text] \
        [regexp -line {^X0 d VG s s } $text]
} -result {1 1 1 1 1}

test break-missing-subckt {a subcircuit that is not there fails} -body {
    netlist::break_gate $flat nosuch VG GATE
} -returnCodes error -result {expected one subcircuit nosuch, found 0}

test break-no-gate {a net with no gate on it fails} -body {
    netlist::break_gate $flat core VINT GATE
} -returnCodes error -result {no MOS gate on VINT in core}

test break-port-taken {a port name already in use fails} -body {
    netlist::break_gate $flat core VG S2
} -returnCodes error -result {core already has a port S2}

# ---------------------------------------------------------------------------
# Channel break
# ---------------------------------------------------------------------------

test channel-count {only channel ends on the net of devices with that gate} -body {
    lindex [netlist::break_channel $flat core S2 VG VGPARK] 1
} -result 1

test channel-devices {the gate and the other end stay} -body {
    set text [lindex [netlist::break_channel $flat core VG VG VGPARK] 0]
    list [regexp -line {^X2 VGPARK VG a VSS } $text] \
        [regexp -line {^X0 foldn VG tail tail } $text] \
        [regexp -line {^X3 X S2 VG VSS } $text] \
        [lindex [split $text \n] 1]
} -result {1 1 1 {.subckt core VDDA VSS VG VINT S1 S2 VGPARK}}

test channel-both-ends {a device with both ends on the net moves both} -body {
    set text ".subckt core A G\nX0 A G A VSS sg13_hv_nmos w=1u l=1u\n.ends core"
    lindex [netlist::break_channel $text core G A P] 1
} -result 2

test channel-none {a gate that touches no end on the net fails} -body {
    netlist::break_channel $flat core S2 VINT VGPARK
} -returnCodes error -result {no MOS gated by S2 touches VINT in core}

test channel-port-taken {a port name already in use fails} -body {
    netlist::break_channel $flat core S2 VG S1
} -returnCodes error -result {core already has a port S1}

# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

test capacitance-sum {both card orders count, and repeats add} -body {
    set caps [netlist::capacitance $flat VG]
    list [lsort [dict keys $caps]] [near [dict get $caps VSS] 39e-15] [near [dict get $caps X] 7.6e-17]
} -result {{VSS X} 1 1}

test capacitance-case {names match in either case} -body {
    set caps [netlist::capacitance $flat x]
    list [near [dict get $caps S2] 7.9e-17] [near [dict get $caps VG] 7.6e-17]
} -result {1 1}

test capacitance-none {a net with no capacitor gives an empty list} -body {
    dict size [netlist::capacitance $flat S1]
} -result 0

cleanupTests
