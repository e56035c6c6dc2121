# ---------------------------------------------------------------------------
# outdecode.test  tcltest cases for the OUT decoder
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl outdecode.tcl]
set cases [file join $here cases]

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

# Evenly spaced trips, count in each phase between consecutive bounds.
proc phase_trips {bounds counts} {
    set trips {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] count $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend trips [expr {$from + ($to - $from) * $k / double($count) - 20e-9}]
        }
    }
    return $trips
}

# The same for the three phases of a frame's rising edges.
proc frame_trips {rises counts} {
    phase_trips [lmap k {0 2 3 4} {lindex $rises $k}] $counts
}

# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
test crossing-rise {rising crossing is interpolated} -body {
    outdecode::crossings {0 1 2} {0.0 1.0 0.0} 0.25 rise
} -result 0.25

test crossing-fall {falling crossing is interpolated, not the rising one} -body {
    outdecode::crossings {0 1 2} {0.0 1.0 0.0} 0.25 fall
} -result 1.75

test crossing-direction {an unknown direction fails} -body {
    outdecode::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test sample-interpolates {sampling between points interpolates} -body {
    outdecode::sample {0 1 2} {0.0 2.0 4.0} {0.5 1.5}
} -result {1.0 3.0}

# ---------------------------------------------------------------------------
# Worst case, both orders
# ---------------------------------------------------------------------------
test worst-negative-last {larger negative value after a positive one} -body {
    outdecode::worst {2e-6 -5e-6}
} -result -5e-6

test worst-negative-first {larger negative value before a positive one} -body {
    outdecode::worst {-5e-6 2e-6}
} -result -5e-6

test worst-positive-both {larger positive value in either order} -body {
    list [outdecode::worst {-1e-6 3e-6}] [outdecode::worst {3e-6 -1e-6}]
} -result {3e-6 3e-6}

test worst-empty {an empty list fails} -body {
    outdecode::worst {}
} -returnCodes error -match glob -result {*nothing*}

# ---------------------------------------------------------------------------
# Frame decoding and M3
# ---------------------------------------------------------------------------
test m3-known {M3 of a known frame} -body {
    set frame [outdecode::decode [frame_rises 10e-6 40e-6 38e-6 100e-6 130e-6]]
    format %.9f [outdecode::m3 $frame]
} -result [format %.9f [expr {(100.0 - 78.0) / (130.0 - 78.0)}]]

test m3-negative {a short signal phase gives negative M3} -body {
    set frame [outdecode::decode [frame_rises 0 40e-6 38e-6 70e-6 100e-6]]
    format %.9f [outdecode::m3 $frame]
} -result [format %.9f [expr {-8.0 / 22.0}]]

test m3-swapped-phases {signal and reference swapped give the other ratio} -body {
    set frame [outdecode::decode [frame_rises 0 40e-6 38e-6 130e-6 100e-6]]
    format %.9f [outdecode::m3 $frame]
} -result [format %.9f [expr {52.0 / 22.0}]]

test decode-phase-times {phase times of a decoded frame} -body {
    set frame [outdecode::decode [frame_rises 5e-6 40e-6 38e-6 100e-6 130e-6]]
    lmap key {first tph3 tph1 tph2} {format %.3g [dict get $frame $key]}
} -result {0 7.8e-05 0.0001 0.00013}

test decode-late-frame {a frame after a stray period starts at index 1} -body {
    set rises [concat 0 [frame_rises 90e-6 40e-6 38e-6 100e-6 130e-6]]
    dict get [outdecode::decode $rises] first
} -result 1

test decode-no-flag {equal periods have no offset flag and fail} -body {
    outdecode::decode {0 1e-4 2e-4 3e-4 4e-4 5e-4}
} -returnCodes error -match glob -result {*no offset-first frame*}

test decode-too-short {four edges are not a frame} -body {
    outdecode::decode {0 40e-6 78e-6 178e-6}
} -returnCodes error -match glob -result {*no offset-first frame*}

# ---------------------------------------------------------------------------
# Frame errors
# ---------------------------------------------------------------------------
test frame-clean {32 trips a phase and a first frame count no error} -body {
    set rises [frame_rises 0 150e-6 150e-6 320e-6 340e-6]
    outdecode::frame_errors [outdecode::decode $rises] [frame_trips $rises {32 32 32}]
} -result 0

test frame-missing-trip {a phase with 31 trips counts one error} -body {
    set rises [frame_rises 0 150e-6 150e-6 320e-6 340e-6]
    outdecode::frame_errors [outdecode::decode $rises] [frame_trips $rises {32 31 32}]
} -result 1

test frame-early-trip {a trip inside the sequence counts one error} -body {
    set rises [frame_rises 0 150e-6 150e-6 320e-6 340e-6]
    set trips [frame_trips $rises {32 32 32}]
    set trips [lsort -real [linsert $trips end [expr {[lindex $trips 40] + 1e-6}]]]
    outdecode::frame_errors [outdecode::decode $rises] $trips
} -result 2

test frame-late {a frame that is not the first counts one error} -body {
    set rises [concat 0 [frame_rises 200e-6 150e-6 150e-6 320e-6 340e-6]]
    set inner [lrange $rises 1 end]
    outdecode::frame_errors [outdecode::decode $rises] [frame_trips $inner {32 32 32}]
} -result 1

# ---------------------------------------------------------------------------
# Trip instants
# ---------------------------------------------------------------------------
test cause-latest {each edge takes the latest cause before it} -body {
    outdecode::cause {1.0 2.0} {0.5 0.95 1.9 2.05} 0.2
} -result {0.95 1.9}

test cause-unsorted {causes given out of order give the same answer} -body {
    outdecode::cause {1.0 2.0} {2.05 1.9 0.95 0.5} 0.2
} -result {0.95 1.9}

test cause-same-instant {a cause at the edge itself counts} -body {
    outdecode::cause {1.0} {0.7 1.0} 0.2
} -result 1.0

test cause-too-early {a cause outside the window fails} -body {
    outdecode::cause {1.0 2.0} {0.95 1.5} 0.2
} -returnCodes error -match glob -result {*no cause within 0.2 s before the edge at 2.0 s*}

test cause-none {an edge before every cause fails} -body {
    outdecode::cause {1.0} {1.5} 0.2
} -returnCodes error -match glob -result {*no cause*}

test median-odd {median of an odd count, unsorted} -body {
    outdecode::median {3.0 1.0 2.0}
} -result 2.0

test median-even {median of an even count is the mean of the middle two} -body {
    outdecode::median {4.0 1.0 3.0 2.0}
} -result 2.5

test median-empty {an empty list fails} -body {
    outdecode::median {}
} -returnCodes error -match glob -result {*median*}

test retime-phase-times {a frame retimed on shifted edges takes their times} -body {
    set rises [frame_rises 5e-6 40e-6 38e-6 100e-6 130e-6]
    set frame [outdecode::decode $rises]
    set moved [lmap edge $rises shift {0 1e-9 2e-9 -3e-9 4e-9} {expr {$edge - 30e-9 + $shift}}]
    set retimed [outdecode::retime $frame $moved]
    lmap key {first tph3 tph1 tph2} {format %.6g [dict get $retimed $key]}
} -result {0 7.8002e-05 9.9995e-05 0.000130007}

test frame-order-unknown {an unknown frame order fails} -body {
    outdecode::frame_at {0 1 2 3 4} 0 reference
} -returnCodes error -match glob -result {*unknown frame order*}

test frame-too-few-edges {a frame needs five edges from its start} -body {
    outdecode::frame_at {0 1 2 3} 0 offset
} -returnCodes error -match glob -result {*five edges*}

# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------
test read-good {a wrdata table reads by column} -body {
    set table [outdecode::read_table [file join $cases wrdata_good.dat]]
    list [llength [outdecode::column $table time]] [lindex [outdecode::column $table v(out)] 2]
} -result {5 1.2}

test read-edges-from-file {edges of a file's column} -body {
    set table [outdecode::read_table [file join $cases wrdata_good.dat]]
    set edges [outdecode::crossings [outdecode::column $table time] [outdecode::column $table v(out)] 0.6 rise]
    format %.3e $edges
} -result 1.500e-06

test read-missing {a missing file fails} -body {
    outdecode::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a value that is not a number fails} -body {
    outdecode::read_table [file join $cases wrdata_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a missing field fails} -body {
    outdecode::read_table [file join $cases wrdata_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test column-missing {a missing column fails} -body {
    set table [outdecode::read_table [file join $cases wrdata_good.dat]]
    outdecode::column $table v(x)
} -returnCodes error -match glob -result {*no column*}

# ---------------------------------------------------------------------------
# Nearest cause
# ---------------------------------------------------------------------------

# Causes given out of order; the first edge has one only before it, the
# second a nearer one after it, the third one only after it, the fourth none
# inside its window.
test nearest-known {nearest cause inside the window, before or after} -body {
    outdecode::nearest {1.0 2.0 3.0 4.0} {3.05 2.03 0.9 1.9 4.5 3.7} 0.2 0.1
} -result {0.9 2.03 3.05 {}}

test nearest-order {the nearer of two causes wins in either order} -body {
    list [outdecode::nearest {2.0} {1.95 2.02} 0.2 0.1] \
        [outdecode::nearest {2.0} {2.02 1.95} 0.2 0.1] \
        [outdecode::nearest {2.0} {1.98 2.05} 0.2 0.1]
} -result {2.02 2.02 1.98}

test nearest-garbled {a time that is not a number fails} -body {
    outdecode::nearest {1.0} {0.9 x} 0.2 0.1
} -returnCodes error -result {outdecode: 'x' is not a time}

cleanupTests
