# ---------------------------------------------------------------------------
# mechanisms.tcl  size of each model mechanism at one corner
# ---------------------------------------------------------------------------
#   tclsh tcl/mechanisms.tcl FOLDER
#
# FOLDER is the model bench's run folder of one corner. Each mechanism is
# switched off in every parameter file there, the conversion is run again,
# and the largest change of M3 over the imbalances is printed in ppm FS.
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here frontend.tcl]
source [file join $here textfile.tcl]

namespace eval mechanisms {
    # Parameter lines that switch each mechanism off. A transfer of "flat"
    # gives an OTA of infinite gain, "line" the straight line through the
    # two points around VTH, which keeps the gain there and drops its change
    # over the swing.
    variable off {
        gain_over_swing {transfer line}
        finite_gain     {transfer flat}
        slew            {slew 1e15}
        linear_settling {tau 1e-15}
        output_clip     {vint_low -100 vint_high 100}
        cable_settling  {ccable 1e-18}
        tap_settling    {ctap 1e-18 cbus 1e-18}
        comparator      {trip_delay 0 release_delay 0 hyst 1e-6}
    }
}

# The parameter text with one mechanism's lines replaced
proc mechanisms::switch_off {text mechanism} {
    variable off
    if {![dict exists $off $mechanism]} {
        error "mechanisms: unknown mechanism $mechanism"
    }
    set changes [dict get $off $mechanism]
    set lines {}
    set transfer {}
    set vth {}
    foreach line [split [string trim $text] \n] {
        set name [lindex $line 0]
        if {$name eq "vth"} {
            set vth [lindex $line 1]
        }
        if {$name eq "transfer"} {
            lappend transfer [lrange $line 1 2]
            continue
        }
        if {[dict exists $changes $name]} {
            set line [format "%-14s %s" $name [dict get $changes $name]]
            dict unset changes $name
        }
        lappend lines $line
    }
    if {[dict exists $changes transfer]} {
        if {$vth eq "" || [llength $transfer] < 3} {
            error "mechanisms: no VTH or transfer to replace"
        }
        set at [frontend::transfer_vg $transfer $vth]
        set slope 0.0
        if {[dict get $changes transfer] eq "line"} {
            set slope [expr {-1.0 / pow(10.0, [frontend::transfer_gain_db $transfer $vth] / 20.0)}]
        }
        set transfer [lmap point $transfer {
            list [lindex $point 0] [expr {$at + $slope * ([lindex $point 0] - $vth)}]
        }]
        dict unset changes transfer
    }
    if {[dict size $changes]} {
        error "mechanisms: no parameter [dict keys $changes]"
    }
    foreach point $transfer {
        lappend lines [format "transfer %.9e %.9e" {*}$point]
    }
    return "[join $lines \n]\n"
}

# The imbalance that a parameter file gives
proc mechanisms::imbalance {path} {
    if {![regexp -line {^imbalance\s+(\S+)} [textfile::read $path] -> value]} {
        error "mechanisms: no imbalance in $path"
    }
    return $value
}

# M3 of one model run on a parameter file
proc mechanisms::m3 {image path} {
    if {[catch {exec vvp -n $image +frontend=$path +fast=0 2>@1} output]} {
        error "mechanisms: model run on $path: $output"
    }
    dict get [frontend::conversion [frontend::rises $output] [imbalance $path]] m3
}

if {[info script] ne $::argv0} {
    return
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/mechanisms.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
set image [file join $folder model.vvp]
set files [lsort [glob -nocomplain -directory $folder frontend_*.txt]]
if {![file readable $image] || ![llength $files]} {
    puts stderr "mechanisms: no model.vvp or parameter files in $folder"
    exit 1
}

set work [file join $folder mechanisms]
file mkdir $work
if {[catch {
    set base {}
    foreach path $files {
        dict set base $path [mechanisms::m3 $image $path]
    }
    foreach mechanism [dict keys $mechanisms::off] {
        set worst 0.0
        set worst_at {}
        foreach path $files {
            set switched [file join $work ${mechanism}_[file tail $path]]
            textfile::write $switched [mechanisms::switch_off [textfile::read $path] $mechanism]
            set change [expr {([dict get $base $path] - [mechanisms::m3 $image $switched]) / $frontend::full_scale * 1e6}]
            if {abs($change) >= abs($worst)} {
                set worst $change
                set worst_at [mechanisms::imbalance $path]
            }
        }
        puts [format "mechanism %-16s worst %+9.3f ppm FS at imbalance %+.4f" $mechanism $worst $worst_at]
    }
} message]} {
    puts stderr $message
    exit 1
}
