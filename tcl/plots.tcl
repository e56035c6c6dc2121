# ---------------------------------------------------------------------------
# plots.tcl  datasheet charts from the sign-off tables
# ---------------------------------------------------------------------------
#   tclsh tcl/plots.tcl OUTPUT_FOLDER
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench plots
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl plot.tcl]
source [file join $root tcl frontend.tcl]

if {[llength $argv] != 1} {
    fail "usage: tclsh tcl/plots.tcl OUTPUT_FOLDER"
}
set output [lindex $argv 0]
file mkdir $output

# Worst value of ROW at each corner, from one signoff values.csv
proc row_by_corner {path row corners} {
    if {![file readable $path]} {
        fail "no $path: run make signoff first"
    }
    set worst [dict create]
    foreach line [lrange [split [string trim [textfile::read $path]] \n] 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: unreadable line '$line'"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        set corner [lindex $where 0]
        if {![string is double -strict $value]} {
            fail "$path: $row at $where is '$value'"
        }
        if {![dict exists $worst $corner] || $value < [dict get $worst $corner]} {
            dict set worst $corner $value
        }
    }
    set values {}
    foreach corner $corners {
        if {![dict exists $worst $corner]} {
            fail "$path: no $row at $corner"
        }
        lappend values [dict get $worst $corner]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Phase margin over the corners
# ---------------------------------------------------------------------------

set corners {tt ss_cold ff_hot}
set tables [file join $root build signoff]
set schematic [row_by_corner [file join $tables athbridge spec values.csv] integrator_pm $corners]
set extracted [row_by_corner [file join $tables core spec values.csv] core_integrator_pm $corners]
set chart [plot::chart "Integrator phase margin, worse of S2 closed and open\nsignoff run of signoff/athbridge.toml and signoff/core.toml" \
    deg $corners [list "integrator bench, schematic" $schematic "core_loop bench, extracted core" $extracted] 55 [plot::font]]
plot::render $chart [file join $output phase_margin.png]
puts "phase margin: schematic $schematic, extracted $extracted"

# ---------------------------------------------------------------------------
# Model: M3 error and phase times over the range
# ---------------------------------------------------------------------------

proc model_points {tables corner} {
    set path [file join $tables athbridge spec model $corner command.log]
    if {![file readable $path]} {
        fail "no $path: run make signoff first"
    }
    if {[catch {frontend::points [textfile::read $path]} points]} {
        fail "$path: $points"
    }
    return $points
}

set series {}
foreach corner $corners {
    set points [model_points $tables $corner]
    set labels [lmap point $points {format %+.1f%% [expr {[dict get $point imbalance] * 100}]}]
    lappend series $corner [lmap point $points {expr {abs([dict get $point error_ppm])}}]
}
set chart [plot::chart "M3 error of the full conversion on the model, 1024 intervals a phase\nmodel bench of signoff run signoff/athbridge.toml, block parameters at each corner" \
    "ppm FS" $labels $series 200 [plot::font]]
plot::render $chart [file join $output m3_error.png]
puts "model M3 error: $series"

set points [model_points $tables tt]
set series {}
foreach {name label} {tph1_ms "Tph1, signal" tph2_ms "Tph2, reference" tph3_ms "Tph3, offset"} {
    lappend series $label [lmap point $points {dict get $point $name}]
}
set chart [plot::chart "Phase times of the full conversion on the model at tt\nmodel bench of signoff run signoff/athbridge.toml" \
    ms $labels $series {} [plot::font]]
plot::render $chart [file join $output phase_times.png]
puts "model phase times at tt: $series"
