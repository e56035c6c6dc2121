# ---------------------------------------------------------------------------
# frontend.tcl  front-end model parameters and conversion figures
# ---------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] outdecode.tcl]

namespace eval frontend {
    # bridge fixture of the benches
    variable rarm  3000.0
    variable rlead 10.0

    # M3 span over +/-2 %
    variable full_scale 1.28

    # block figures that the model needs, by the bench that prints them
    variable needed {
        ugf_mhz_closed iint_ua vth_v
        delay_ns release_ns hyst_mv
        cx_pf cint_pf cbus_pf ci1_pf ci2_pf ci3_pf ci4_pf rseg_k ron_k
        vcm_v vint_low_v vint_high_v slew_v_us
    }
}

# ---------------------------------------------------------------------------
# Figures and parameters
# ---------------------------------------------------------------------------

# Every "name = number" line of a log, in a dict. A name printed twice
# keeps its last value, as signoff reads a log.
proc frontend::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Model parameters in SI units from the block figures of one corner. The
# divider taps' own capacitance is not measured and is taken as that of a
# bus, which carries the same gates.
proc frontend::parameters {figures vdda imbalance ccable} {
    variable needed
    variable rarm
    variable rlead
    foreach name $needed {
        if {![dict exists $figures $name]} {
            error "frontend: no block figure $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || ![expr {$value == $value}]} {
            error "frontend: block figure $name is '$value'"
        }
        set $name $value
    }
    foreach {name value} [list ugf_mhz_closed $ugf_mhz_closed iint_ua $iint_ua cint_pf $cint_pf \
                              cx_pf $cx_pf slew_v_us $slew_v_us rseg_k $rseg_k] {
        if {$value <= 0} {
            error "frontend: block figure $name is not positive ($value)"
        }
    }

    set pi [expr {acos(-1)}]
    dict create \
        vdda          $vdda \
        vbridge       $vdda \
        imbalance     $imbalance \
        rarm          $rarm \
        rlead         $rlead \
        ccable        $ccable \
        rseg          [expr {$rseg_k * 1e3}] \
        ctap          [expr {$cbus_pf * 1e-12}] \
        ron           [expr {$ron_k * 1e3}] \
        cbus          [expr {$cbus_pf * 1e-12}] \
        ci1           [expr {$ci1_pf * 1e-12}] \
        ci2           [expr {$ci2_pf * 1e-12}] \
        ci3           [expr {$ci3_pf * 1e-12}] \
        ci4           [expr {$ci4_pf * 1e-12}] \
        cx            [expr {$cx_pf * 1e-12}] \
        cint          [expr {$cint_pf * 1e-12}] \
        vcm           $vcm_v \
        tau           [expr {1.0 / (2.0 * $pi * $ugf_mhz_closed * 1e6)}] \
        slew          [expr {$slew_v_us * 1e6}] \
        iint          [expr {$iint_ua * 1e-6}] \
        vth           $vth_v \
        hyst          [expr {$hyst_mv * 1e-3}] \
        trip_delay    [expr {$delay_ns * 1e-9}] \
        release_delay [expr {$release_ns * 1e-9}] \
        vint_low      $vint_low_v \
        vint_high     $vint_high_v
}

# The static transfer of the drawn core from the wrdata text of
# benches/model_blocks.sp (columns v(vintl) and v(vgl)): the points, in
# rising VINT, whose VG lies within 50 mV of its value at VTH. Beyond them
# the OTA is at its rail, which the model treats as a clip.
proc frontend::transfer {text vth} {
    set table [outdecode::parse_table $text transfer]
    set points [lmap vint [outdecode::column $table v(vintl)] vg [outdecode::column $table v(vgl)] {
        list $vint $vg
    }]
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 5} {
        error "frontend: transfer has [llength $points] points"
    }
    if {$vth <= [lindex $points 0 0] || $vth >= [lindex $points end 0]} {
        error "frontend: VTH $vth lies outside the transfer"
    }
    set at [transfer_vg $points $vth]
    set kept [lmap point $points {
        expr {abs([lindex $point 1] - $at) <= 0.05 ? $point : [continue]}
    }]
    for {set k 1} {$k < [llength $kept]} {incr k} {
        if {[lindex $kept $k 0] <= [lindex $kept [expr {$k - 1}] 0]} {
            error "frontend: transfer VINT does not rise at [lindex $kept $k 0]"
        }
    }
    if {[llength $kept] < 5} {
        error "frontend: transfer keeps [llength $kept] points within 50 mV"
    }
    return $kept
}

# The two points of the transfer around VINT, the end pair beyond its range
proc frontend::transfer_bracket {points vint} {
    for {set k 1} {$k < [llength $points] - 1} {incr k} {
        if {[lindex $points $k 0] >= $vint} {
            break
        }
    }
    list {*}[lindex $points [expr {$k - 1}]] {*}[lindex $points $k]
}

# VG at VINT by linear interpolation, and the OTA's own gain at VINT from
# the two points around it
proc frontend::transfer_vg {points vint} {
    lassign [transfer_bracket $points $vint] v0 g0 v1 g1
    return [expr {$g0 + ($g1 - $g0) * ($vint - $v0) / ($v1 - $v0)}]
}

proc frontend::transfer_gain_db {points vint} {
    lassign [transfer_bracket $points $vint] v0 g0 v1 g1
    if {$g1 == $g0} {
        error "frontend: transfer is flat at $vint"
    }
    return [expr {20.0 * log10(abs(($v1 - $v0) / ($g1 - $g0)))}]
}

# The parameter file that the model reads, one "name value" a line, then
# one "transfer VINT VG" line a point.
proc frontend::parameter_text {parameters {transfer {}}} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "%-14s %.9e" $name $value]
    }
    foreach point $transfer {
        lappend lines [format "transfer %.9e %.9e" {*}$point]
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

# OUT rising edges of one model run, in seconds. The run must end with its
# interval count, or it stopped early.
proc frontend::rises {text} {
    set rises {}
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "rise *" $line]} {
            set value [lindex $line 1]
            if {[llength $line] != 2 || ![string is double -strict $value]} {
                error "frontend: unreadable line '$line'"
            }
            lappend rises $value
        } elseif {[regexp {^intervals \d+$} $line]} {
            set finished 1
        }
    }
    if {!$finished} {
        error "frontend: the model run did not finish"
    }
    return $rises
}

# M3, its error against 32 x in ppm of full scale, the phase times and the
# frame time.
proc frontend::conversion {rises imbalance} {
    variable full_scale
    set frame [outdecode::decode $rises]
    set m3    [outdecode::m3 $frame]
    dict create \
        m3        $m3 \
        error_ppm [expr {($m3 - 32.0 * $imbalance) / $full_scale * 1e6}] \
        tph1_s    [dict get $frame tph1] \
        tph2_s    [dict get $frame tph2] \
        tph3_s    [dict get $frame tph3] \
        frame_s   [expr {[dict get $frame tph1] + [dict get $frame tph2] + [dict get $frame tph3]}]
}

# The "point" lines that the model bench prints, one dict each with the
# imbalance and every figure of the line.
proc frontend::points {text} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] % 2 || [lindex $fields 0] ne "imbalance"} {
            error "frontend: unreadable line '$line'"
        }
        foreach {name value} $fields {
            if {![string is double -strict $value]} {
                error "frontend: unreadable line '$line'"
            }
        }
        lappend result $fields
    }
    if {![llength $result]} {
        error "frontend: no point lines"
    }
    return $result
}

package provide frontend 1.0
