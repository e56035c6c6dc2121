# ---------------------------------------------------------------------------
# derive_cards.tcl  HV MOS cards with the bulk network off
# ---------------------------------------------------------------------------
#   tclsh tcl/derive_cards.tcl OUTPUT_FOLDER
#
# rbulko, rwello, rjunso and rjundo are multiplied by rfmode, as in the kit's
# LV cards. The copies serve only the declared stand-in of the whole-circuit
# runs. The kit's files are read, never changed.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] textfile.tcl]
source [file join [file dirname [file normalize [info script]]] ngrun.tcl]

proc fail {message} {
    puts stderr "derive_cards: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tcl/derive_cards.tcl OUTPUT_FOLDER"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set output [file normalize [lindex $argv 0]]
file mkdir $output

# ---------------------------------------------------------------------------
# Parameter card
# ---------------------------------------------------------------------------

# Exactly two cards (the non-RF NMOS and PMOS) hold the network without
# rfmode. Anything else means the kit has changed, and the script stops.
set parameters [textfile::read [file join $kit sg13g2_moshv_parm.lib]]
set total 0
foreach name {rbulko rwello rjunso rjundo} {
    set count [regsub -all "(\\s$name\\s+=\\s+')(\[^'r\]\[^']*)'" \
        $parameters "\\1rfmode * \\2'" parameters]
    if {$count != 2} {
        fail "$name: expected 2 non-RF cards without rfmode, found $count"
    }
    incr total $count
}
textfile::write [file join $output sg13g2_moshv_parm.lib] \
    "* derived by tcl/derive_cards.tcl from the kit's sg13g2_moshv_parm.lib\n$parameters"

# ---------------------------------------------------------------------------
# Model and corner libraries
# ---------------------------------------------------------------------------

# Every include is rewritten to an absolute path: a copy with relative
# includes loads the kit's own files without a word.
proc absolute_includes {text derived kit} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $line -> head name tail]} {
            set file [file tail [string trim $name {"'}]]
            set folder [expr {$file in $derived ? $::output : $kit}]
            set line "$head[file join $folder $file]$tail"
        }
        lappend result $line
    }
    return [join $result \n]
}

set derived {sg13g2_moshv_parm.lib sg13g2_moshv_mod.lib sg13g2_moshv_mod_mismatch.lib}
foreach file {sg13g2_moshv_mod.lib sg13g2_moshv_mod_mismatch.lib cornerMOShv.lib} {
    set text [absolute_includes [textfile::read [file join $kit $file]] $derived $kit]
    textfile::write [file join $output $file] "* derived by tcl/derive_cards.tcl from the kit's $file\n$text"
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# The kit's OSDI models by absolute path, with no search path, so that only
# the named files can load.
proc osdi_init {} {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1"}
    foreach name $ngrun::osdi {
        lappend lines "osdi [file join $folder $name.osdi]"
    }
    return "[join $lines \n]\n"
}

# Both HV devices must show the network at zero in ngspice itself, in the
# plain and the mismatch corner sections.
set probe [file join $output probe]
file mkdir $probe
textfile::write [file join $probe .spiceinit] [osdi_init]
foreach section {mos_tt mos_tt_mismatch} {
    textfile::write [file join $probe check.sp] [join [list \
        "derived card check" \
        ".lib [file join $output cornerMOShv.lib] $section" \
        "vd d 0 1" \
        "vg g 0 1" \
        "xn d g 0 0 sg13_hv_nmos w=1u l=0.45u" \
        "xp d g 0 0 sg13_hv_pmos w=1u l=0.45u" \
        ".control" "op" "showmod all" ".endc" ".end" ""] \n]
    set log [exec sh -c "cd '$probe' && ngspice -b check.sp 2>&1"]
    set models {}
    set values {}
    foreach line [split $log \n] {
        switch -- [lindex $line 0] {
            model  {lappend models {*}[lrange $line 1 end]}
            rbulko {lappend values {*}[lrange $line 1 end]}
        }
    }
    if {[llength $models] != 2 || [llength $values] != 2} {
        fail "$section: ngspice showed [llength $models] models and [llength $values] rbulko values"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != 0} {
            fail "$section: rbulko is $value in the derived card"
        }
    }
    foreach model $models {
        if {![string match {*_psp} $model]} {
            fail "$section: the check loaded $model"
        }
    }
}
puts "derive_cards: $total parameters follow rfmode, rbulko = 0 on both HV devices"
