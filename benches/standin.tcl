# ---------------------------------------------------------------------------
# standin.tcl  whole-circuit decks on the derived HV cards
# ---------------------------------------------------------------------------
#   tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...?
#                             ?-kit? ?-model? ?-logic CORNER:IMBALANCE?
#                             ?-post SCRIPT ARGS?
#
# One whole-circuit run serves every figure taken from it. After the run and
# its post script:
#   -model  runs the model's reduced conversion at the same corner and
#           imbalance, block simulations included, and prints m3_model and
#           m3_diff_ppm against the post script's m3;
#   -logic  runs the sequencer's windows on transistors (benches/logic_power.tcl)
#           after the run at that corner and imbalance alone, and prints
#           logic_mw and total_mw.
# Neither runs in a mismatch sample.
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench standin
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]
source [file join $root tcl frontend.tcl]

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

set usage "usage: tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...? ?-kit? ?-model? ?-logic CORNER:IMBALANCE? ?-post SCRIPT ARGS?"
if {[llength $argv] < 1} {
    fail $usage
}
set deck_name [lindex $argv 0]
set overrides {}
set post {}
set kit 0
set model 0
set logic_at {}
set rest [lrange $argv 1 end]
while {[llength $rest]} {
    set rest [lassign $rest option]
    switch -- $option {
        -param - -option {
            set rest [lassign $rest setting]
            if {![regexp {^[a-z][a-z0-9_]*=\S+$} $setting]} {
                fail "$option needs NAME=VALUE, not '$setting'"
            }
            lappend overrides ".[string range $option 1 end] $setting"
        }
        -kit {
            set kit 1
        }
        -model {
            set model 1
        }
        -logic {
            set rest [lassign $rest logic_at]
            if {![regexp {^[a-z][a-z0-9_]*:\S+$} $logic_at]} {
                fail "-logic needs CORNER:IMBALANCE, not '$logic_at'"
            }
        }
        -post {
            set post $rest
            set rest {}
        }
        default {
            fail $usage
        }
    }
}
set folder  [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set cards   [file join $root build cards cornerMOShv.lib]
if {![file readable $cards]} {
    fail "no derived cards at $cards (make cards)"
}

# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

# Exactly one HV MOS library line is swapped, unless -kit keeps the kit's
# cards for a run that is compared with the stand-in. Every other model, the
# corner, the seed and the options stay as signoff wrote them.
set lines {}
set swapped 0
set header_parameters {}
foreach line [split [textfile::read $header] \n] {
    if {[regexp -nocase {^\s*\.param\s} $line]} {
        lappend header_parameters $line
    }
    if {[regexp -nocase {^\s*\.lib\s+\S*/cornerMOShv\.lib\s+(\S+)\s*$} $line -> section]} {
        if {!$kit} {
            set line ".lib $cards $section"
        }
        # a mismatch sample takes the corner's _mismatch section
        set sample [string match -nocase *_mismatch $section]
        incr swapped
    }
    lappend lines $line
}
if {$swapped != 1} {
    fail "expected one HV MOS library line in $header, found $swapped"
}
set header_text [join $lines \n]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

set source [file join $root benches $deck_name.sp]
if {[catch {ngrun::expand $source $root} text]} {
    fail $text
}
set body [split $text \n]
set title "[lindex $body 0], [expr {$kit ? {on the kit's HV cards} : {stand-in on derived HV cards}}]"
set body [string map [list {$ROOT} $root] [join [lrange $body 1 end] \n]]

# The header's parameters, then each -param or -option, are set again after
# the deck's own, as signoff does for its decks, so they win.
set overrides [concat $header_parameters $overrides]
set body [regsub -line {^\.end\s*$} $body "[join $overrides \n]\n.end"]

textfile::write [file join $folder run.sp] [join [list $title $header_text ".include $netlist" $body] \n]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {ngrun::run $folder [require_env PDK_ROOT]} message]} {
    fail $message
}

# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

# Its figures are printed, and its m3 kept for the model's difference.
set post_figures {}
if {[llength $post]} {
    set script [file join $root [lindex $post 0]]
    if {[catch {exec tclsh $script {*}[lrange $post 1 end] 2>@ stderr} output]} {
        fail "$post failed: $output"
    }
    puts $output
    set post_figures [frontend::figures $output]
}

# ---------------------------------------------------------------------------
# Model at the same corner and imbalance
# ---------------------------------------------------------------------------

if {$model && !$sample} {
    if {![dict exists $post_figures m3]} {
        fail "-model needs a post script that prints m3"
    }
    set run [file join $folder model]
    file mkdir $run
    set env(SIGNOFF_DIR) $run
    set status [catch {exec tclsh [file join $root benches model.tcl] -reduced 2>@1} output]
    set env(SIGNOFF_DIR) $folder
    textfile::write [file join $run model.out] $output
    set model_figures [frontend::figures $output]
    if {$status || ![dict exists $model_figures m3]} {
        fail "the model's reduced conversion failed or printed no m3, see [file join $run model.out]"
    }
    set m3_model [dict get $model_figures m3]
    set m3 [dict get $post_figures m3]
    puts [format "m3_model = %.8f" $m3_model]
    puts [format "m3_diff_ppm = %.3f" [expr {abs($m3_model - $m3) / $frontend::full_scale * 1e6}]]
}

# ---------------------------------------------------------------------------
# Sequencer windows on transistors, at one corner and imbalance
# ---------------------------------------------------------------------------

if {[llength $logic_at] && !$sample
    && $logic_at eq "[require_env SIGNOFF_CORNER]:[require_env SIGNOFF_IMBALANCE]"} {
    if {[catch {exec tclsh [file join $root benches logic_power.tcl] 2>@ stderr} output]} {
        fail "benches/logic_power.tcl failed: $output"
    }
    puts $output
}
