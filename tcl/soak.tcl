# ---------------------------------------------------------------------------
# soak.tcl  table of the soak's stand-in conversions
# ---------------------------------------------------------------------------
#   tclsh tcl/soak.tcl RECORD POINT ...
#
# Each POINT is a signoff sim --out folder RECORD/POINT holding one run of
# standin_record. Prints a line a point with its settings, both M3 errors,
# the frame errors, CPU and iterations, then the worst OUT figure. Exits 1
# where a point has no run, stopped, printed no figure or has a frame error.
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] frontend.tcl]
source [file join [file dirname [file normalize [info script]]] cputable.tcl]

namespace eval soak {
    variable settings {vdd vddd imbalance clock_shift iref_scale rlead}
    variable figures  {m3_error_ppm m3_ramp_error_ppm frame_errors}
}

# The one run folder of a point
proc soak::run_folder {record point} {
    set runs [glob -nocomplain -directory [file join $record $point spec standin_record] -type d *]
    if {[llength $runs] != 1} {
        error "$point: [llength $runs] runs, expected one"
    }
    return [lindex $runs 0]
}

# Settings, figures, CPU and iterations of one point, as a dict
proc soak::point {record point} {
    variable settings
    variable figures
    set folder [run_folder $record $point]
    set deck [textfile::read [file join $folder run.sp]]
    set result [dict create name $point]
    foreach name $settings {
        set values [regexp -all -inline -line "^\\.param $name\\s*=\\s*(\\S+)\\s*\$" $deck]
        if {![llength $values]} {
            error "$point: run.sp sets no $name"
        }
        # the last setting wins, as in ngspice
        dict set result $name [lindex $values end]
    }
    set cpu [cputable::run $folder]
    if {[dict get $cpu stopped] ne "-"} {
        error "$point: the run stopped at [dict get $cpu stopped]"
    }
    set printed [frontend::figures [textfile::read [file join $folder command.log]]]
    foreach name $figures {
        if {![dict exists $printed $name]} {
            error "$point: no $name in the run's output"
        }
        dict set result $name [dict get $printed $name]
    }
    if {[dict get $result frame_errors] != 0} {
        error "$point: [dict get $result frame_errors] frame errors"
    }
    dict set result cpu [dict get $cpu cpu]
    dict set result iterations [dict get $cpu iterations]
    return $result
}

# The point with the largest OUT figure
proc soak::worst {points} {
    set found {}
    foreach point $points {
        if {$found eq "" || [dict get $point m3_error_ppm] > [dict get $found m3_error_ppm]} {
            set found $point
        }
    }
    if {$found eq ""} {
        error "no points"
    }
    return $found
}

proc soak::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tcl/soak.tcl RECORD POINT ..."
        exit 1
    }
    set record [lindex $argv 0]
    set points {}
    set failed 0
    puts [format "%-8s %5s %5s %9s %6s %5s %5s | %9s %9s %6s | %7s %10s" \
        point vdd vddd imbalance clock iref rlead out_ppm ramp_ppm frame cpu_s iterations]
    foreach label [lrange $argv 1 end] {
        if {[catch {point $record $label} found]} {
            puts "soak: $found"
            set failed 1
            continue
        }
        lappend points $found
        dict with found {
            puts [format "%-8s %5s %5s %9s %6s %5s %5s | %9.2f %9.2f %6s | %7.0f %10s" \
                $name $vdd $vddd $imbalance $clock_shift $iref_scale $rlead \
                $m3_error_ppm $m3_ramp_error_ppm $frame_errors $cpu $iterations]
        }
    }
    if {[llength $points]} {
        set worst [worst $points]
        puts [format "worst OUT: %s, %.2f ppm FS" [dict get $worst name] [dict get $worst m3_error_ppm]]
    }
    if {$failed} {
        puts "soak: [expr {[llength $argv] - 1 - [llength $points]}] of [expr {[llength $argv] - 1}] points did not run through and decode"
        exit 1
    }
    puts "soak: all [llength $points] points ran through and decoded"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    soak::main $argv
}
