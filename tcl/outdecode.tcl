# ---------------------------------------------------------------------------
# outdecode.tcl  OUT period decoding and conversion figures
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval outdecode {
    # decoding limits
    variable flag_ratio    0.7
    variable trips_a_phase 32
    variable sequence_s    4.0e-6
    variable guard_s       0.5e-6
}

# ---------------------------------------------------------------------------
# Table input
# ---------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of values.
proc outdecode::read_table {path} {
    if {![file readable $path]} {
        error "outdecode: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "outdecode: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    foreach name $names {
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "outdecode: $path line $row has [llength $fields] fields, expected $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "outdecode: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Returns one column, failing when it is missing.
proc outdecode::column {table name} {
    if {![dict exists $table $name]} {
        error "outdecode: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

# Times where values cross level in the given direction, linearly interpolated.
proc outdecode::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "outdecode: direction must be rise or fall, not '$direction'"
    }
    set result {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set crossed [expr {$direction eq "rise"
            ? ($previous_value < $level && $value >= $level)
            : ($previous_value > $level && $value <= $level)}]
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Values of a signal at given instants, linearly interpolated.
proc outdecode::sample {times values instants} {
    set result {}
    set index 1
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        while {$index < $last && [lindex $times $index] < $instant} {
            incr index
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($instant - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
        }
    }
    return $result
}

# Largest magnitude in a list, with its sign kept.
proc outdecode::worst {values} {
    if {[llength $values] == 0} {
        error "outdecode: nothing to take the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Frame decoding
# ---------------------------------------------------------------------------

# Finds the first frame (offset, signal, reference) in the rising edges of
# OUT. The offset phase shows two periods shorter than the flag ratio times
# each of the two long periods that follow it.
proc outdecode::decode {rises} {
    variable flag_ratio
    set periods {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend periods [expr {$b - $a}]
    }
    for {set k 0} {$k + 3 < [llength $periods]} {incr k} {
        lassign [lrange $periods $k [expr {$k + 3}]] short_a short_b signal reference
        set long [expr {min($signal, $reference)}]
        if {$short_a < $flag_ratio * $long && $short_b < $flag_ratio * $long} {
            return [dict create first $k \
                start     [lindex $rises $k] \
                signal_at [lindex $rises [expr {$k + 2}]] \
                reference_at [lindex $rises [expr {$k + 3}]] \
                end       [lindex $rises [expr {$k + 4}]] \
                tph3 [expr {$short_a + $short_b}] \
                tph1 $signal tph2 $reference]
        }
    }
    error "outdecode: no offset, signal, reference sequence in [llength $rises] rising edges"
}

# M3 of a decoded frame.
proc outdecode::m3 {frame} {
    set tph1 [dict get $frame tph1]
    set tph2 [dict get $frame tph2]
    set tph3 [dict get $frame tph3]
    if {$tph2 == $tph3} {
        error "outdecode: reference and offset phases are equal"
    }
    return [expr {($tph1 - $tph3) / ($tph2 - $tph3)}]
}

# Counts decoding faults of a frame against the comparator trips: a frame
# that is not the first one, a phase without exactly 32 trips, and each trip
# that came before the previous interval sequence could end.
proc outdecode::frame_errors {frame trips} {
    variable trips_a_phase
    variable sequence_s
    variable guard_s
    set errors 0
    if {[dict get $frame first] != 0} {
        incr errors
    }
    set bounds [list [dict get $frame start] [dict get $frame signal_at] \
                    [dict get $frame reference_at] [dict get $frame end]]
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set count 0
        foreach trip $trips {
            if {$trip >= $from - $guard_s && $trip < $to - $guard_s} {
                incr count
            }
        }
        if {$count != $trips_a_phase} {
            incr errors
        }
    }
    foreach a [lrange $trips 0 end-1] b [lrange $trips 1 end] {
        if {$a >= [dict get $frame start] - $guard_s && $b - $a < $sequence_s} {
            incr errors
        }
    }
    return $errors
}

package provide outdecode 1.0
