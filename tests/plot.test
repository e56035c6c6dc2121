# ---------------------------------------------------------------------------
# plot.test  tcltest cases for the chart writer
# ---------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl plot.tcl]

# ---------------------------------------------------------------------------
# Axis
# ---------------------------------------------------------------------------

test axis-steps {bounds on whole steps of 1, 2 or 5} -body {
    list [plot::axis 74.07 80.9] [plot::axis 55 80.9] [plot::axis -480 120]
} -result {{74.0 82.0 2.0} {50.0 90.0 10.0} {-600.0 200.0 200.0}}

test axis-flat {a single value still gets a span} -body {
    plot::axis 10 10
} -result {9.0 11.0 0.5}

test axis-reversed {a high bound under the low one fails} -body {
    plot::axis 2 1
} -returnCodes error -result {axis from 2 to 1}

test row-ends {the axis ends map to the plot's top and bottom rows} -body {
    list [plot::row 90 50 90] [plot::row 50 50 90]
} -result {56.0 300.0}

# ---------------------------------------------------------------------------
# Chart
# ---------------------------------------------------------------------------

test chart-points {one marker a value, a gap where one is missing} -body {
    set mvg [plot::chart title deg {a b c} {first {1 2 3} second {3 {} 1}}]
    list [regexp -all {circle } $mvg] [regexp -all {polyline } $mvg]
} -result {5 2}

test chart-order {a rising series climbs the picture} -body {
    set mvg [plot::chart title deg {a b} {first {1 5}}]
    regexp {polyline ([0-9.]+),([0-9.]+) ([0-9.]+),([0-9.]+)} $mvg -> x0 y0 x1 y1
    list [expr {$x1 > $x0}] [expr {$y1 < $y0}]
} -result {1 1}

test chart-limit {the limit widens the axis and is drawn} -body {
    set mvg [plot::chart title deg {a b} {first {75 80}} 52]
    list [regexp {'limit 52'} $mvg] [regexp {'50'} $mvg]
} -result {1 1}

test chart-short-series {a series of the wrong length fails} -body {
    plot::chart title deg {a b c} {first {1 2}}
} -returnCodes error -result {series 'first' has 2 values for 3 categories}

test chart-garbled {a value that is no number fails} -body {
    plot::chart title deg {a b} {first {1 x}}
} -returnCodes error -result {series 'first' has a value that is no number: 'x'}

test chart-empty {nothing to plot fails} -body {
    plot::chart title deg {a b} {first {{} {}}}
} -returnCodes error -result {nothing to plot}

cleanupTests
