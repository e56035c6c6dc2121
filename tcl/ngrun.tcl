# ---------------------------------------------------------------------------
# ngrun.tcl  batch ngspice run in a signoff run folder
# ---------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval ngrun {
    variable osdi {psp103 psp103_nqs r3_cmc mosvar}
}

# A deck with its project includes written out in full, as signoff does for
# its own decks, so the run depends on no search path. An include is looked
# for beside the including file, then under the project root.
proc ngrun::expand {path root} {
    set result {}
    foreach line [split [textfile::read $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> name]} {
            set beside [file join [file dirname $path] $name]
            set inside [file join $root $name]
            if {[file readable $beside]} {
                lappend result [expand $beside $root]
                continue
            }
            if {[file readable $inside]} {
                lappend result [expand $inside $root]
                continue
            }
            error "$path: cannot find include $name"
        }
        lappend result $line
    }
    return [join $result \n]
}

# Writes FOLDER/run.sp from the deck SOURCE: its title line, then the
# signoff header HEADER, an include of NETLIST and the rest of the deck,
# with $ROOT written in.
proc ngrun::write_deck {folder source header netlist root} {
    set body [split [textfile::read $source] \n]
    set deck [list [lindex $body 0] [textfile::read $header] ".include $netlist"]
    lappend deck [string map [list {$ROOT} $root] [join [lrange $body 1 end] \n]]
    textfile::write [file join $folder run.sp] [join $deck \n]
}

# Runs FOLDER/run.sp, prints every "name = number" line of the log and
# returns the log. A stop, an error line or a non-zero exit raises an error.
proc ngrun::run {folder pdk_root} {
    variable osdi

    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach name $osdi {
        lappend init "osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $name.osdi]"
    }
    textfile::write [file join $folder .spiceinit] "[join $init \n]\n"

    # The shell's times line gives ngspice's CPU in cpu.txt, also for a run
    # that stops before its rusage line.
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && { ngspice -b run.sp > run.log 2>&1; status=\$?; times > cpu.txt; exit \$status; }"}]
    set text [textfile::read $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
    if {[regexp -line {^.*(timestep too small|simulation\(s\) aborted|Error).*$} $text stop]} {
        error "ngspice stopped: [string trim $stop]"
    }
    if {$status} {
        error "ngspice exited with an error, see $log"
    }
    return $text
}
