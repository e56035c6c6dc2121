# ---------------------------------------------------------------------------
# trip_timing_gen.tcl  writes tests/cases/trip_timing.dat
# ---------------------------------------------------------------------------
#   tclsh tests/cases/trip_timing_gen.tcl
#
# The generator of the test input of tests/trip_timing.test, a waveform
# table in the form that benches/trip_timing.sp writes: twelve falls of VINT
# through VTH = 1.2 V at 100 mV/us, 2 us apart, on a 10 ns grid, with CMP_I
# stepping to 1.2 V 20 ns after each fall, except the fourth (20 ns before
# it) and the ninth (30 ns before it). Every fall and every step lies half
# way between two grid points, so the crossings read back exactly.
set here [file dirname [file normalize [info script]]]

set falls {}
set delays {}
for {set k 0} {$k < 12} {incr k} {
    lappend falls [expr {1.005e-6 + $k * 2e-6}]
    lappend delays [expr {$k == 3 ? -20e-9 : ($k == 8 ? -30e-9 : 20e-9)}]
}

proc vint {t} {
    foreach fall $::falls {
        if {$t >= $fall - 0.5e-6 && $t <= $fall + 0.5e-6} {
            return [expr {1.2 - 0.1 * ($t - $fall) / 1e-6}]
        }
        if {$t > $fall + 0.5e-6 && $t <= $fall + 0.9e-6} {
            return [expr {1.15 + 0.11 * ($t - $fall - 0.5e-6) / 0.4e-6}]
        }
    }
    return 1.25
}

proc cmp_i {t} {
    foreach fall $::falls delay $::delays {
        set trip [expr {$fall + $delay}]
        if {$t > $trip - 0.5e-6 && $t < $fall + 0.5e-6} {
            return [expr {$t > $trip ? 1.2 : 0.0}]
        }
    }
    return 0.0
}

set lines [list " time v(vint) v(vth) v(cmp_i)"]
for {set k 0} {$k < 12} {incr k} {
    for {set i 0} {$i <= 180} {incr i} {
        set t [expr {1.0e-6 + $k * 2e-6 - 0.9e-6 + $i * 1e-8}]
        lappend lines [format " %.10e %.7f %.6f %.6f" $t [vint $t] 1.2 [cmp_i $t]]
    }
}
set channel [open [file join $here trip_timing.dat] w]
puts $channel [join $lines \n]
close $channel
