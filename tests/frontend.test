# ---------------------------------------------------------------------------
# frontend.test  tcltest cases for the model parameters and figures
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl frontend.tcl]

# Block figures of a plain corner: 10 MHz, 1.3 uA, 23 pF on X
proc block_figures {} {
    dict create \
        ugf_mhz_closed 10 iint_ua 1.3 vth_v 1.2 \
        delay_ns 25 release_ns 160 hyst_mv 5 \
        cx_pf 23 cint_pf 16 cbus_pf 0.2 ci1_pf 5 ci2_pf 5.1 ci3_pf 5.2 ci4_pf 5.3 \
        rseg_k 6 ron_k 1.5 vcm_v 0.5 vint_low_v 0.02 vint_high_v 3.29 slew_v_us 6
}

proc round {value digits} {
    format %.${digits}g $value
}

# Rising edges of one frame: offset periods a and b, then signal and reference.
proc frame_rises {start a b signal reference} {
    set t $start
    set rises [list $t]
    foreach period [list $a $b $signal $reference] {
        set t [expr {$t + $period}]
        lappend rises $t
    }
    return $rises
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test figures-last-wins {a name printed twice keeps its last value} -body {
    frontend::figures "pm_deg = 70\nnoise\nslew_v_us = 6.5\npm_deg = 78.7\nnote = text"
} -result {pm_deg 78.7 slew_v_us 6.5}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test parameters-known {units and conversions of one corner} -body {
    set p [frontend::parameters [block_figures] 3.3 0.02 100e-12]
    lmap name {tau iint cx ci3 rseg slew trip_delay hyst imbalance vbridge} {
        round [dict get $p $name] 6
    }
} -result {1.59155e-08 1.3e-06 2.3e-11 5.2e-12 6000 6e+06 2.5e-08 0.005 0.02 3.3}

test parameters-missing {a missing block figure fails} -body {
    frontend::parameters [dict remove [block_figures] slew_v_us] 3.3 0.02 100e-12
} -returnCodes error -result {frontend: no block figure slew_v_us}

test parameters-garbled {a block figure that is not a number fails} -body {
    frontend::parameters [dict replace [block_figures] cx_pf nan] 3.3 0.02 100e-12
} -returnCodes error -match glob -result {frontend: block figure cx_pf is*}

test parameters-negative {a negative current fails} -body {
    frontend::parameters [dict replace [block_figures] iint_ua -1.3] 3.3 0.02 100e-12
} -returnCodes error -result {frontend: block figure iint_ua is not positive (-1.3)}

test parameter-text {one name and value a line} -body {
    frontend::parameter_text {cx 2.3e-11 tau 1.5e-08}
} -result "cx             2.300000000e-11\ntau            1.500000000e-08\n"

test parameter-text-transfer {transfer points after the parameters} -body {
    frontend::parameter_text {tau 1.5e-08} {{1.0 0.5001} {1.2 0.5}}
} -result "tau            1.500000000e-08\ntransfer 1.000000000e+00 5.001000000e-01\ntransfer 1.200000000e+00 5.000000000e-01\n"

# ---------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------

# wrdata table of an OTA with a gain of 2000 (VG falls 0.1 mV every 0.2 V),
# rows given out of order, and beyond 2.4 V a rail where VG falls 0.2 V
proc transfer_table {} {
    set rows {" v-sweep v(vintl) v(vgl)"}
    foreach vint {1.4 0.6 0.8 1.0 1.2 1.6 1.8 2.0 2.2 2.4} {
        lappend rows [format "%.4f %.6f %.8f" [expr {$vint - 0.5}] $vint [expr {0.5 - ($vint - 1.2) / 2000}]]
    }
    lappend rows "2.1 2.6 0.3"
    join $rows \n
}

test transfer-known {points kept in rising VINT, rail dropped, gain at VTH} -body {
    set points [frontend::transfer [transfer_table] 1.2]
    list [llength $points] [round [lindex $points 0 0] 6] [round [lindex $points end 0] 6] \
        [round [frontend::transfer_gain_db $points 1.2] 6] \
        [round [frontend::transfer_vg $points 1.3] 8]
} -result {10 0.6 2.4 66.0206 0.49995}

test transfer-outside {VTH outside the swept range fails} -body {
    frontend::transfer [transfer_table] 2.8
} -returnCodes error -match glob -result {frontend: VTH 2.8 lies outside*}

test transfer-garbled {a row with a missing value fails} -body {
    frontend::transfer "[transfer_table]\n1.0 1.5" 1.2
} -returnCodes error -match glob -result {outdecode: transfer line * has 2 fields, expected 3}

test transfer-short {too few points fails} -body {
    frontend::transfer " v-sweep v(vintl) v(vgl)\n0.5 1.0 0.5\n0.7 1.2 0.4999" 1.1
} -returnCodes error -match glob -result {frontend: transfer has 2 points}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

test rises-read {rising edges of a finished run} -body {
    frontend::rises "trip 1e-6\nrise 1.5e-06\nrise 2.5e-06\nintervals 98\n"
} -result {1.5e-06 2.5e-06}

test rises-unfinished {a run without its interval count fails} -body {
    frontend::rises "rise 1.5e-06\nrise 2.5e-06\n"
} -returnCodes error -result {frontend: the model run did not finish}

test rises-garbled {an unreadable edge fails} -body {
    frontend::rises "rise 1.5e-06\nrise 2.5e-0x6\nintervals 98\n"
} -returnCodes error -result {frontend: unreadable line 'rise 2.5e-0x6'}

# Tph3 = 80 us, Tph1 - Tph3 = 16.0064 us, Tph2 - Tph3 = 25 us, so M3 is
# 0.640256, 200 ppm FS above 32 x 2 %.
test conversion-positive {M3 and its error at +2 %} -body {
    set result [frontend::conversion [frame_rises 10e-6 40e-6 40e-6 96.0064e-6 105e-6] 0.02]
    list [round [dict get $result m3] 7] [round [dict get $result error_ppm] 5] \
        [round [dict get $result frame_s] 6]
} -result {0.640256 200 0.000281006}

# Signal below offset, so M3 is negative, and the same error in the other sense
test conversion-negative {M3 and its error at -2 %} -body {
    set result [frontend::conversion [frame_rises 10e-6 40e-6 40e-6 63.9936e-6 105e-6] -0.02]
    list [round [dict get $result m3] 7] [round [dict get $result error_ppm] 5]
} -result {-0.640256 -200}

test conversion-no-frame {edges without an offset flag fail} -body {
    frontend::conversion [frame_rises 10e-6 100e-6 100e-6 100e-6 100e-6] 0.02
} -returnCodes error -match glob -result {outdecode: no offset-first frame*}

test points-read {figures of each point line} -body {
    frontend::points "pm_deg = 78\npoint imbalance -0.0200 m3 -0.64 error_ppm +0.410\npoint imbalance +0.0200 m3 0.64 error_ppm -0.753\n"
} -result {{imbalance -0.0200 m3 -0.64 error_ppm +0.410} {imbalance +0.0200 m3 0.64 error_ppm -0.753}}

test points-garbled {a point line with a missing value fails} -body {
    frontend::points "point imbalance -0.0200 m3 -0.64 error_ppm\n"
} -returnCodes error -match glob -result {frontend: unreadable line*}

test points-none {a log without point lines fails} -body {
    frontend::points "m3_error_ppm = 0.4\n"
} -returnCodes error -result {frontend: no point lines}

cleanupTests
