# ---------------------------------------------------------------------------
# standin.tcl  whole-circuit decks on the derived HV cards
# ---------------------------------------------------------------------------
#   tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...?
#                             ?-post SCRIPT ARGS?
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]

proc fail {message} {
    puts stderr "standin: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

set usage "usage: tclsh benches/standin.tcl DECK ?-param NAME=VALUE ...? ?-option NAME=VALUE ...? ?-post SCRIPT ARGS?"
if {[llength $argv] < 1} {
    fail $usage
}
set deck_name [lindex $argv 0]
set overrides {}
set post {}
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

# Exactly one HV MOS library line is swapped. Every other model, the
# corner, the seed and the options stay as signoff wrote them.
set lines {}
set swapped 0
set header_parameters {}
foreach line [split [textfile::read $header] \n] {
    if {[regexp -nocase {^\s*\.param\s} $line]} {
        lappend header_parameters $line
    }
    if {[regexp -nocase {^\s*\.lib\s+\S*/cornerMOShv\.lib\s+(\S+)\s*$} $line -> section]} {
        set line ".lib $cards $section"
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

# Project includes are written out in full, as signoff does for its own
# decks, so the run depends on no search path.
proc expand {path} {
    set result {}
    foreach line [split [textfile::read $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> name]} {
            set beside [file join [file dirname $path] $name]
            set inside [file join $::root $name]
            if {[file readable $beside]} {
                lappend result [expand $beside]
                continue
            }
            if {[file readable $inside]} {
                lappend result [expand $inside]
                continue
            }
            fail "$path: cannot find include $name"
        }
        lappend result $line
    }
    return [join $result \n]
}

set source [file join $root benches $deck_name.sp]
set body [split [expand $source] \n]
set title "[lindex $body 0], stand-in on derived HV cards"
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
