# ---------------------------------------------------------------------------
# textfile.tcl  whole-file reads and writes for the scripts
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval textfile {}

proc textfile::read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc textfile::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
