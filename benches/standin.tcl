# ---------------------------------------------------------------------------
# standin.tcl  whole-circuit decks on the derived HV cards
# ---------------------------------------------------------------------------
#   tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...?
#                             ?-kit? ?-post SCRIPT ARGS?
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench standin
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

set usage "usage: tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...? ?-kit? ?-post SCRIPT ARGS?"
if {[llength $argv] < 1} {
    fail $usage
}
set deck_name [lindex $argv 0]
set overrides {}
set post {}
set kit 0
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

# CPU, timepoints and iterations of every run go into its log
set body [regsub -line {^run$} $body "run\nrusage all"]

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

if {[llength $post]} {
    set script [file join $root [lindex $post 0]]
    set status [catch {exec tclsh $script {*}[lrange $post 1 end] >@ stdout 2>@ stderr}]
    if {$status} {
        fail "$post failed"
    }
}
