# ---------------------------------------------------------------------------
# cputable.tcl  CPU of every ngspice run of a signoff run folder
# ---------------------------------------------------------------------------
#   tclsh tcl/cputable.tcl FOLDER ?BENCH ...?
#
# Walks FOLDER (build/signoff/athbridge, or a signoff sim --out folder) for
# run.log files and prints one line a run: bench, run, CPU seconds, accepted
# and rejected timepoints, iterations, and where a run stopped, then the sum
# of each bench. The CPU is the shell's times line in cpu.txt where
# tcl/ngrun.tcl wrote one (it covers runs that stop before their rusage).
# Where signoff ran the deck itself there is no cpu.txt, and the line gives
# ngspice's "Total elapsed time" of rusage with a trailing w: that is wall
# time (a deck with a 2 s shell sleep reported 2.1 s of it against 0.08 s of
# CPU), which equals the CPU of a single-threaded run only on cores that
# are not shared. It is summed with the rest and its share is printed. A
# run.log with neither is printed with CPU "none" and is not summed.
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval cputable {}

# CPU seconds of the children from a times line pair, or "" without one
proc cputable::times_cpu {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        return ""
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            return ""
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# One run's figures from its log and cpu.txt, as a dict
proc cputable::run {folder} {
    set log [textfile::read [file join $folder run.log]]
    set result [dict create cpu none wall 0 accepted - rejected - iterations - stopped -]
    set times [file join $folder cpu.txt]
    if {[file readable $times] && [set cpu [times_cpu [textfile::read $times]]] ne ""} {
        dict set result cpu $cpu
    } elseif {[regexp -line {^Total elapsed time \(seconds\) = (\S+)} $log -> cpu]} {
        dict set result cpu $cpu
        dict set result wall 1
    }
    foreach {key pattern} {
        accepted   {^Accepted timepoints = (\d+)}
        rejected   {^Rejected timepoints = (\d+)}
        iterations {^Transient iterations = (\d+)}
    } {
        if {[regexp -line $pattern $log -> value]} {
            dict set result $key $value
        }
    }
    if {[regexp -line {Timestep too small; time = (\S+),} $log -> at]} {
        dict set result stopped [format "%.1f us" [expr {$at * 1e6}]]
    }
    return $result
}

# Every folder under ROOT that holds a run.log, sorted
proc cputable::folders {root} {
    set found {}
    foreach path [glob -nocomplain -directory $root -type d *] {
        if {[file readable [file join $path run.log]]} {
            lappend found $path
        }
        lappend found {*}[folders $path]
    }
    return [lsort $found]
}

proc cputable::main {argv} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh tcl/cputable.tcl FOLDER ?BENCH ...?"
        exit 1
    }
    set benches [lrange $argv 1 end]
    set root [file normalize [lindex $argv 0]]
    set spec [file join $root spec]
    if {![file isdirectory $spec]} {
        puts stderr "cputable: no spec folder in $root"
        exit 1
    }
    set sums {}
    set walls 0.0
    puts [format "%-22s %-44s %9s %9s %9s %10s  %s" bench run cpu_s accepted rejected iterations stopped]
    foreach folder [folders $spec] {
        set parts [file split [string range $folder [string length $spec]+1 end]]
        set bench [lindex $parts 0]
        if {[llength $benches] && $bench ni $benches} {
            continue
        }
        set figures [run $folder]
        dict with figures {
            puts [format "%-22s %-44s %9s %9s %9s %10s  %s" $bench [file join {*}[lrange $parts 1 end]] \
                [expr {$cpu eq "none" ? $cpu : [format %.1f%s $cpu [expr {$wall ? "w" : ""}]]}] $accepted $rejected $iterations $stopped]
            if {$cpu ne "none"} {
                set sum [expr {[dict exists $sums $bench] ? [dict get $sums $bench] : 0.0}]
                dict set sums $bench [expr {$sum + $cpu}]
                if {$wall} {
                    set walls [expr {$walls + $cpu}]
                }
            }
        }
    }
    puts ""
    set total 0.0
    dict for {bench cpu} $sums {
        puts [format "%-22s %9.1f" $bench $cpu]
        set total [expr {$total + $cpu}]
    }
    puts [format "%-22s %9.1f" total $total]
    puts [format "%-22s %9.1f" "of it wall (w)" $walls]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cputable::main $argv
}
