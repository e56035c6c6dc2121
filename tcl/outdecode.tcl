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
    return [parse_table $text $path]
}

# The same from the text of such a file; source names it in errors.
proc outdecode::parse_table {text source} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "outdecode: $source holds no data"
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
            error "outdecode: $source line $row has [llength $fields] fields, expected $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "outdecode: $source line $row: '$value' is not a number"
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

# Periods between consecutive rising edges.
proc outdecode::periods {rises} {
    set periods {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend periods [expr {$b - $a}]
    }
    return $periods
}

# True when two periods flag an offset phase against the two long phases.
proc outdecode::flagged {short_a short_b signal reference} {
    variable flag_ratio
    set long [expr {min($signal, $reference)}]
    expr {$short_a < $flag_ratio * $long && $short_b < $flag_ratio * $long}
}

# A frame dict from the rising edges of OUT, with its first phase starting
# at edge k. order is offset (offset, signal, reference), the only one.
# bounds holds the start of each phase and the end, in the order of the
# frame, and expected is the edge that the frame should
# start at.
proc outdecode::frame_at {rises k order} {
    lassign [lrange $rises $k [expr {$k + 4}]] e0 e1 e2 e3 e4
    if {$e4 eq ""} {
        error "outdecode: a frame from edge $k needs five edges"
    }
    switch -- $order {
        offset {
            dict create first $k order $order expected 0 \
                start $e0 offset_at $e0 signal_at $e2 reference_at $e3 end $e4 \
                bounds [list $e0 $e2 $e3 $e4] \
                tph3 [expr {$e2 - $e0}] tph1 [expr {$e3 - $e2}] tph2 [expr {$e4 - $e3}]
        }
        default {
            error "outdecode: unknown frame order '$order'"
        }
    }
}

# First frame of the given order in the rising edges of OUT. The offset
# phase shows two periods shorter than the flag ratio times each of the two
# long phases beside it.
proc outdecode::search {rises order} {
    set periods [periods $rises]
    for {set k 0} {$k + 3 < [llength $periods]} {incr k} {
        lassign [lrange $periods $k [expr {$k + 3}]] p0 p1 p2 p3
        if {[flagged $p0 $p1 $p2 $p3]} {
            return [frame_at $rises $k $order]
        }
    }
    error "outdecode: no $order-first frame in [llength $rises] rising edges"
}

# Finds the first frame (offset, signal, reference).
proc outdecode::decode {rises} {
    search $rises offset
}

# The same frame with its edge times taken from another list, edge for edge.
proc outdecode::retime {frame rises} {
    frame_at $rises [dict get $frame first] [dict get $frame order]
}

# ---------------------------------------------------------------------------
# Trip instants
# ---------------------------------------------------------------------------

# For each edge, the latest cause at or before it and no more than window
# earlier. An edge without a cause fails.
proc outdecode::cause {edges causes window} {
    set causes [lsort -real $causes]
    set result {}
    foreach edge $edges {
        set found {}
        foreach candidate $causes {
            if {$candidate > $edge} {
                break
            }
            set found $candidate
        }
        if {$found eq "" || $edge - $found > $window} {
            error "outdecode: no cause within $window s before the edge at $edge s"
        }
        lappend result $found
    }
    return $result
}

# For each edge, the cause nearest to it from window_before seconds before
# it to window_after seconds after it, or "" where there is none.
proc outdecode::nearest {edges causes window_before window_after} {
    foreach value [concat $edges $causes] {
        if {![string is double -strict $value]} {
            error "outdecode: '$value' is not a time"
        }
    }
    set causes [lsort -real $causes]
    set result {}
    foreach edge $edges {
        set found {}
        foreach candidate $causes {
            if {$candidate > $edge + $window_after} {
                break
            }
            if {$candidate >= $edge - $window_before
                && ($found eq "" || abs($edge - $candidate) < abs($edge - $found))} {
                set found $candidate
            }
        }
        lappend result $found
    }
    return $result
}

# Median of a list.
proc outdecode::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "outdecode: nothing to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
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
# that does not start where it should, a phase without exactly 32 trips, and
# each trip that came before the previous interval sequence could end.
proc outdecode::frame_errors {frame trips} {
    variable trips_a_phase
    variable sequence_s
    variable guard_s
    set errors 0
    if {[dict get $frame first] != [dict get $frame expected]} {
        incr errors
    }
    set bounds [dict get $frame bounds]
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
