# ---------------------------------------------------------------------------
# plot.tcl  small PNG charts through ImageMagick
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval plot {
    variable width  640
    variable height 400
    variable left   80
    variable right  30
    variable top    56
    variable bottom 100
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad}
}

# Axis bounds and step: 1, 2 or 5 times a power of ten, about five steps
proc plot::axis {low high} {
    if {$high < $low} {
        error "axis from $low to $high"
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low  [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set from [expr {floor($low / $step) * $step}]
    set to   [expr {ceil($high / $step) * $step}]
    return [list $from $to $step]
}

# Pixel row of VALUE on an axis from FROM (bottom) to TO (top)
proc plot::row {value from to} {
    variable height
    variable top
    variable bottom
    set span [expr {$height - $top - $bottom}]
    return [expr {$top + $span * ($to - $value) / double($to - $from)}]
}

# MVG drawing of SERIES (up to three) (pairs of label and values, one value per category,
# "" where missing) over CATEGORIES, with an optional dashed LIMIT line
proc plot::chart {title ylabel categories series {limit {}} {font {}}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colours

    set values {}
    foreach {label data} $series {
        if {[llength $data] != [llength $categories]} {
            error "series '$label' has [llength $data] values for [llength $categories] categories"
        }
        foreach value $data {
            if {$value ne ""} {
                if {![string is double -strict $value]} {
                    error "series '$label' has a value that is no number: '$value'"
                }
                lappend values $value
            }
        }
    }
    if {![llength $values]} {
        error "nothing to plot"
    }
    if {$limit ne ""} {
        lappend values $limit
    }
    lassign [axis [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]] from to step

    set plot_right [expr {$width - $right}]
    set plot_bottom [expr {$height - $bottom}]
    set count [llength $categories]
    set pitch [expr {($plot_right - $left) / double($count)}]

    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
    if {$font ne ""} {
        lappend mvg "font '$font'"
    }
    lappend mvg "font-size 13" "fill black" "stroke none"
    set line 20
    foreach text [split $title \n] {
        lappend mvg [format "text %d,%d '%s'" $left $line $text] "font-size 11"
        incr line 16
    }

    # axes and grid
    lappend mvg "font-size 11"
    for {set value $from} {$value <= $to + $step / 2} {set value [expr {$value + $step}]} {
        set y [row $value $from $to]
        lappend mvg "stroke #dddddd" "fill none" [format "line %d,%.1f %d,%.1f" $left $y $plot_right $y] \
            "stroke none" "fill black" [format "text %d,%.1f '%g'" [expr {$left - 40}] [expr {$y + 4}] $value]
    }
    lappend mvg "stroke black" "fill none" \
        [format "line %d,%d %d,%d" $left $top $left $plot_bottom] \
        [format "line %d,%d %d,%d" $left $plot_bottom $plot_right $plot_bottom]
    set index 0
    foreach category $categories {
        set x [expr {$left + $pitch * ($index + 0.5)}]
        lappend mvg "stroke none" "fill black" [format "text %.1f,%d '%s'" [expr {$x - 22}] [expr {$plot_bottom + 20}] $category]
        incr index
    }
    lappend mvg "stroke none" "fill black" [format "text %d,%d '%s'" 8 [expr {$top - 8}] $ylabel]

    # limit
    if {$limit ne ""} {
        set y [row $limit $from $to]
        lappend mvg "push graphic-context" "stroke #555555" "stroke-dasharray 6 4" "fill none" \
            [format "line %d,%.1f %d,%.1f" $left $y $plot_right $y] "pop graphic-context" \
            "stroke none" "fill #555555" [format "text %d,%.1f 'limit %g'" [expr {$plot_right - 60}] [expr {$y - 5}] $limit]
    }

    # series
    set legend [expr {$plot_bottom + 34}]
    foreach {label data} $series colour $colours {
        if {$label eq ""} {
            break
        }
        set points {}
        set index 0
        foreach value $data {
            if {$value ne ""} {
                lappend points [format "%.1f,%.1f" [expr {$left + $pitch * ($index + 0.5)}] [row $value $from $to]]
            }
            incr index
        }
        if {[llength $points] > 1} {
            lappend mvg "stroke $colour" "stroke-width 2" "fill none" "polyline [join $points { }]" "stroke-width 1"
        }
        foreach point $points {
            lassign [split $point ,] x y
            lappend mvg "stroke none" "fill $colour" [format "circle %s %.1f,%.1f" $point [expr {$x + 4}] $y]
        }
        lappend mvg "stroke none" "fill $colour" [format "rectangle %d,%d %d,%d" $left $legend [expr {$left + 12}] [expr {$legend + 10}]] \
            "fill black" [format "text %d,%d '%s'" [expr {$left + 18}] [expr {$legend + 10}] $label]
        incr legend 18
    }
    return "[join $mvg \n]\n"
}

# Writes MVG to PATH.mvg and renders it to PATH
proc plot::render {mvg path} {
    set source "$path.mvg"
    set channel [open $source w]
    puts -nonewline $channel $mvg
    close $channel
    exec magick mvg:$source $path
    file delete $source
}

# A sans-serif font file, which ImageMagick needs for text
proc plot::font {} {
    set path [exec fc-match -f {%{file}} sans]
    if {![file readable $path]} {
        error "no font file from fc-match"
    }
    return $path
}
