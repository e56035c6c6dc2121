# ---------------------------------------------------------------------------
# conversion_post.tcl  figures of one reduced conversion run
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl outdecode.tcl]

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "conversion_post: $name is not set"
    }
    return $::env($name)
}

# The run starts from the park, so the first frame after the release is the
# one measured: its offset phase must begin at OUT's first rise.
if {[llength $argv]} {
    error "conversion_post: usage: conversion_post.tcl"
}

set folder    [require_env SIGNOFF_DIR]
set vdda      [require_env SIGNOFF_VDD]
set vddd      [require_env SIGNOFF_VDDD]
set imbalance [require_env SIGNOFF_IMBALANCE]

set table [outdecode::read_table [file join $folder conversion.dat]]
set time  [outdecode::column $table time]

# ---------------------------------------------------------------------------
# Frame and M3
# ---------------------------------------------------------------------------
# The frame is decoded from OUT, and M3 is read from OUT's edges as a tester
# counts them. That is the main figure. The deck steps through the trips
# that end a phase at 0.35 ns (benches/trip_steps.sp), so those edges are
# resolved well below a nanosecond.
#
# The ramp reading is printed beside it: each phase boundary taken where
# Vint fell through a level 5 mV above its median trip level, before the
# trip behind the OUT edge. It does not depend on when the trip came, so
# the two differ by the simulator's trip timing.
set rises [outdecode::crossings $time [outdecode::column $table v(out)] [expr {$vddd / 2}] rise]
set trips [outdecode::crossings $time [outdecode::column $table cmp] [expr {$vddd / 2}] rise]
set vint  [outdecode::column $table vint]
set frame [outdecode::decode $rises]

set first    [dict get $frame first]
set edges    [lrange $rises $first [expr {$first + 4}]]
set causes   [outdecode::cause $edges $trips 200e-9]
set level    [expr {[outdecode::median [outdecode::sample $time $vint $trips]] + 0.005}]
set instants [outdecode::cause $causes [outdecode::crossings $time $vint $level fall] 1e-6]
set ramp     [outdecode::retime $frame [lreplace $rises $first [expr {$first + 4}] {*}$instants]]

set ideal   [expr {32.0 * $imbalance}]
set m3      [outdecode::m3 $frame]
set m3_ramp [outdecode::m3 $ramp]

puts [format "tph3_us = %.6f" [expr {[dict get $frame tph3] * 1e6}]]
puts [format "tph1_us = %.6f" [expr {[dict get $frame tph1] * 1e6}]]
puts [format "tph2_us = %.6f" [expr {[dict get $frame tph2] * 1e6}]]
puts [format "m3 = %.7f" $m3]
puts [format "m3_ramp = %.7f" $m3_ramp]
puts [format "m3_error_ppm = %.2f" [expr {abs($m3 - $ideal) / 1.28 * 1e6}]]
puts [format "m3_ramp_error_ppm = %.2f" [expr {abs($m3_ramp - $ideal) / 1.28 * 1e6}]]
puts "frame_errors = [outdecode::frame_errors $frame $trips]"

# ---------------------------------------------------------------------------
# Comparator delay over every trip
# ---------------------------------------------------------------------------
# From Vint falling through VTH to the trip, at the crossing nearest the
# trip within 1 us either side of it. The comparator's offset can
# put its trip before the crossing, so a delay can be negative. A trip with
# no crossing in that window (a start below the threshold) is counted apart.
set vth_column [outdecode::column $table vth]
set falls [outdecode::crossings $time [lmap v $vint t $vth_column {expr {$v - $t}}] 0.0 fall]
set delays {}
set unpaired 0
foreach trip $trips found [outdecode::nearest $trips $falls 1e-6 1e-6] {
    if {$found eq ""} {
        incr unpaired
    } else {
        lappend delays [expr {($trip - $found) * 1e9}]
    }
}
if {![llength $delays]} {
    error "conversion_post: no trip follows a crossing of VTH"
}
puts [format "trip_delay_min_ns = %.2f" [tcl::mathfunc::min {*}$delays]]
puts [format "trip_delay_median_ns = %.2f" [outdecode::median $delays]]
puts [format "trip_delay_max_ns = %.2f" [tcl::mathfunc::max {*}$delays]]
puts "trips_unpaired = $unpaired"

# ---------------------------------------------------------------------------
# Settling residuals in the signal phase
# ---------------------------------------------------------------------------
set from [dict get $frame signal_at]
set to   [dict get $frame reference_at]
proc within {instants from to} {
    lmap instant $instants {expr {$instant >= $from && $instant < $to ? $instant : [continue]}}
}
set s1_opens [within [outdecode::crossings $time [outdecode::column $table s1] [expr {$vdda / 2}] fall] $from $to]
set s2_opens [within [outdecode::crossings $time [outdecode::column $table s2] [expr {$vdda / 2}] fall] $from $to]
set inp_residual [outdecode::worst [outdecode::sample $time [outdecode::column $table inp_residual] $s1_opens]]
set inn_residual [outdecode::worst [outdecode::sample $time [outdecode::column $table inn_residual] $s2_opens]]
puts [format "inp_residual_uv = %.3f" [expr {$inp_residual * 1e6}]]
puts [format "inn_residual_uv = %.3f" [expr {$inn_residual * 1e6}]]

# ---------------------------------------------------------------------------
# Lowest X and VG over the run
# ---------------------------------------------------------------------------
puts [format "x_min_v = %.4f"  [tcl::mathfunc::min {*}[outdecode::column $table x]]]
puts [format "vg_min_v = %.4f" [tcl::mathfunc::min {*}[outdecode::column $table vg]]]

# ---------------------------------------------------------------------------
# Integrator output range over the run
# ---------------------------------------------------------------------------
puts [format "vint_min_v = %.4f" [tcl::mathfunc::min {*}[outdecode::column $table vint]]]
puts [format "vint_max_v = %.4f" [tcl::mathfunc::max {*}[outdecode::column $table vint]]]
