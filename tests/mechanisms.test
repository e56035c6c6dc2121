# ---------------------------------------------------------------------------
# mechanisms.test  tcltest cases for switching model mechanisms off
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl mechanisms.tcl]

# VTH at 1.2 V, and a transfer with a gain of 1000 below 1.4 V and 500 above
set text [join {
    "slew           6.0e+06"
    "vth            1.2"
    "ccable         1.0e-10"
    "transfer 1.0 0.5002"
    "transfer 1.2 0.5000"
    "transfer 1.4 0.4998"
    "transfer 1.6 0.4994"
} \n]

proc transfer_of {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[lindex $line 0] eq "transfer"} {
            lappend result [format %.6f [lindex $line 2]]
        }
    }
    return $result
}

test switch-slew {one parameter replaced, the rest kept} -body {
    set result [mechanisms::switch_off $text slew]
    list [lindex [split $result \n] 0] [transfer_of $result]
} -result {{slew           1e15} {0.500200 0.500000 0.499800 0.499400}}

test switch-flat {an OTA of infinite gain holds VG at its value at VTH} -body {
    transfer_of [mechanisms::switch_off $text finite_gain]
} -result {0.500000 0.500000 0.500000 0.500000}

# The line keeps the gain at VTH (1000) and drops the fall to 500 above 1.4 V.
test switch-line {the gain at VTH over the whole swing} -body {
    transfer_of [mechanisms::switch_off $text gain_over_swing]
} -result {0.500200 0.500000 0.499800 0.499600}

test switch-unknown {an unknown mechanism fails} -body {
    mechanisms::switch_off $text leakage
} -returnCodes error -result {mechanisms: unknown mechanism leakage}

test switch-missing {a parameter the file lacks fails} -body {
    mechanisms::switch_off $text tap_settling
} -returnCodes error -match glob -result {mechanisms: no parameter *}

test switch-no-transfer {a transfer mechanism without a transfer fails} -body {
    mechanisms::switch_off "vth 1.2\nslew 6e6" finite_gain
} -returnCodes error -result {mechanisms: no VTH or transfer to replace}

cleanupTests
