# ---------------------------------------------------------------------------
# settings.tcl  the decks' simulator setting against the reltol 1e-4 reference
# ---------------------------------------------------------------------------
#   tclsh tcl/settings.tcl RECORD CORNER ...
#
# RECORD holds deck and reference, each a signoff sim folder of the stand-in
# conversion at the corners and both ends of the range (make settings). The
# post script benches/conversion_post.tcl is run again on each run's
# conversion.dat, so both settings are read by the same script whichever
# one wrote their logs. For each run it prints the main M3 error (read from
# OUT's edges) and the one read from the integrator ramp on both settings,
# the differences of the two settings' M3 in ppm FS, and each run's CPU. It
# exits 1 when the main figure's difference exceeds 20 ppm FS or the ramp
# reading's exceeds 30, or when a run is missing or its post script fails.
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here frontend.tcl]
source [file join $here cputable.tcl]

set limit_ppm      20.0
set ramp_limit_ppm 30.0

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/settings.tcl RECORD CORNER ..."
    exit 1
}
set record [lindex $argv 0]

# Figures and CPU of one run folder, from its post script run again
proc run_figures {folder} {
    global root
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        error "no run.sp in $folder"
    }
    set text [textfile::read $deck]
    foreach {name variable} {vdd SIGNOFF_VDD vddd SIGNOFF_VDDD imbalance SIGNOFF_IMBALANCE} {
        if {![regexp -line "^\\.param $name=(\\S+)\\s*\$" $text -> value]} {
            error "$deck sets no $name"
        }
        set ::env($variable) $value
    }
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $root benches conversion_post.tcl] 2>@1} output]} {
        error "the post script failed in $folder: $output"
    }
    set figures [frontend::figures $output]
    foreach name {m3 m3_ramp m3_error_ppm m3_ramp_error_ppm} {
        if {![dict exists $figures $name]} {
            error "the post script printed no $name in $folder"
        }
    }
    dict set figures cpu [dict get [cputable::run $folder] cpu]
    return $figures
}

set failed 0
puts [format "%-8s %-10s | %-17s | %-17s | %-17s | %s" corner imbalance \
    "deck OUT / ramp" "reference" "|dM3| OUT / ramp" "CPU deck / reference (s)"]
foreach corner [lrange $argv 1 end] {
    set runs [file join $record deck spec]
    set folders [lsort [glob -nocomplain -directory $runs -type d */${corner}_imbalance_*]]
    if {![llength $folders]} {
        puts stderr "settings: no runs in $runs"
        exit 1
    }
    foreach folder $folders {
        set name [file tail $folder]
        set imbalance [string range $name [string length ${corner}_imbalance_] end]
        set other [lindex [glob -nocomplain -directory [file join $record reference spec] -type d */$name] 0]
        if {$other eq ""} {
            puts stderr "settings: no reference run $name in [file join $record reference spec]"
            exit 1
        }
        if {[catch {
            set deck [run_figures $folder]
            set reference [run_figures $other]
        } message]} {
            puts stderr "settings: $message"
            exit 1
        }
        set differences {}
        foreach name {m3 m3_ramp} {
            lappend differences [expr {abs([dict get $deck $name] - [dict get $reference $name]) / $frontend::full_scale * 1e6}]
        }
        lassign $differences main ramp
        if {$main > $limit_ppm || $ramp > $ramp_limit_ppm} {
            set failed 1
        }
        set marks "[expr {$main > $limit_ppm ? { OUT over} : {}}][expr {$ramp > $ramp_limit_ppm ? { ramp over} : {}}]"
        puts [format "%-8s %-10s | %7.1f / %7.1f | %7.1f / %7.1f | %7.1f / %7.1f | %.0f / %.0f%s" \
            $corner $imbalance \
            [dict get $deck m3_error_ppm] [dict get $deck m3_ramp_error_ppm] \
            [dict get $reference m3_error_ppm] [dict get $reference m3_ramp_error_ppm] \
            $main $ramp [dict get $deck cpu] [dict get $reference cpu] $marks]
    }
}
if {$failed} {
    puts "settings: a difference exceeds $limit_ppm ppm FS on OUT or $ramp_limit_ppm on the ramp"
    exit 1
}
puts "settings: every difference is within $limit_ppm ppm FS on OUT and $ramp_limit_ppm on the ramp"
