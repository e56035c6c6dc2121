# ---------------------------------------------------------------------------
# gatenet.tcl  gate-level Verilog to a SPICE subcircuit
# ---------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval gatenet {
    variable supplies {VDD VSS}
}

# ---------------------------------------------------------------------------
# Verilog reader
# ---------------------------------------------------------------------------

# Tokens of structural Verilog as written by yosys
proc gatenet::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text { } text
    set patterns {
        {\\\S+}
        {[A-Za-z_][A-Za-z0-9_$]*}
        {[0-9]*'[bBhHdD][0-9a-fA-FxXzZ_]+}
        {[0-9]+}
        {[][(){}.,:;=]}
    }
    set pattern "\\A\\s*(?:[join $patterns |])"
    set result {}
    set start 0
    while {[regexp -start $start {\A\s*\S} $text]} {
        if {![regexp -start $start -indices $pattern $text match]} {
            set line [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
            set near [lindex [split [string trimleft [string range $text $start end]] \n] 0]
            set near [string range [string trim $near] 0 19]
            error "unexpected text near line $line: '$near'"
        }
        lappend result [string trim [string range $text {*}$match]]
        set start [expr {[lindex $match 1] + 1}]
    }
    return $result
}

# Token cursor of the parse under way
namespace eval gatenet::reader {
    variable tokens {}
    variable at 0
}

proc gatenet::reader::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc gatenet::reader::next {} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "unexpected end of netlist"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc gatenet::reader::expect {wanted} {
    set token [next]
    if {$token ne $wanted} {
        error "expected '$wanted', found '$token'"
    }
}

proc gatenet::reader::name {} {
    set token [next]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        error "expected a name, found '$token'"
    }
    return $token
}

proc gatenet::reader::number {} {
    set token [next]
    if {![string is digit -strict $token]} {
        error "expected a number, found '$token'"
    }
    return [scan $token %d]
}

# [msb:lsb] if present, else an empty list
proc gatenet::reader::range {} {
    if {[peek] ne "\["} {
        return {}
    }
    next
    set msb [number]
    expect :
    set lsb [number]
    expect \]
    return [list $msb $lsb]
}

# ---------------------------------------------------------------------------
# Bits
# ---------------------------------------------------------------------------

# A bit is a scalar name, NAME[INDEX] or one of the constants 1'b0, 1'b1.
proc gatenet::bus_bits {name range} {
    if {![llength $range]} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

proc gatenet::constant_bits {token} {
    regexp {^([0-9]*)'([bBhHdD])([0-9a-fA-FxXzZ_]+)$} $token -> size base digits
    set digits [string map {_ {}} $digits]
    if {[string match -nocase {*[xz]*} $digits]} {
        error "constant $token has unknown bits"
    }
    switch -nocase -- $base {
        b {set value [expr "0b$digits"]}
        h {set value [expr "0x$digits"]}
        d {set value [scan $digits %d]}
    }
    if {$size eq ""} {
        set size 32
    }
    set bits {}
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        lappend bits "1'b[expr {($value >> $index) & 1}]"
    }
    return $bits
}

# Bits of one expression, most significant first
proc gatenet::expression {ranges} {
    set token [reader::peek]
    if {$token eq "\{"} {
        reader::next
        set bits {}
        while 1 {
            lappend bits {*}[expression $ranges]
            set token [reader::next]
            if {$token eq "\}"} {
                return $bits
            }
            if {$token ne ","} {
                error "expected ',' or '\}' in a concatenation, found '$token'"
            }
        }
    }
    if {[regexp {'} $token]} {
        return [constant_bits [reader::next]]
    }
    set name [reader::name]
    if {![dict exists $ranges $name]} {
        error "net $name is not declared"
    }
    set range [dict get $ranges $name]
    if {[reader::peek] ne "\["} {
        return [bus_bits $name $range]
    }
    reader::next
    set msb [reader::number]
    set lsb $msb
    if {[reader::peek] eq ":"} {
        reader::next
        set lsb [reader::number]
    }
    reader::expect \]
    if {![llength $range]} {
        error "net $name is not a bus"
    }
    lassign $range high low
    foreach index [list $msb $lsb] {
        if {$index > max($high, $low) || $index < min($high, $low)} {
            error "index $index is outside $name\[$high:$low\]"
        }
    }
    return [bus_bits $name [list $msb $lsb]]
}

# Returns a dict: module, ports {name direction bits ...}, instances
# {name {cell CELL pins {PIN BIT ...}} ...} and aliases {{BIT BIT} ...}.
proc gatenet::parse {text} {
    set reader::tokens [tokens $text]
    set reader::at 0

    # header
    reader::expect module
    set module [reader::name]
    set order {}
    if {[reader::peek] eq "("} {
        reader::next
        if {[reader::peek] ne ")"} {
            while 1 {
                lappend order [reader::name]
                set token [reader::next]
                if {$token eq ")"} break
                if {$token ne ","} {
                    error "expected ',' or ')' in the port list, found '$token'"
                }
            }
        } else {
            reader::next
        }
    }
    reader::expect \;

    # body
    set ranges {}
    set directions {}
    set instances {}
    set aliases {}
    while 1 {
        set token [reader::peek]
        switch -- $token {
            endmodule {
                reader::next
                break
            }
            input - output - inout - wire {
                reader::next
                set range [reader::range]
                while 1 {
                    set name [reader::name]
                    if {[dict exists $ranges $name] && [dict get $ranges $name] ne $range} {
                        error "net $name is declared with two widths"
                    }
                    dict set ranges $name $range
                    if {$token ne "wire"} {
                        dict set directions $name $token
                    }
                    set next [reader::next]
                    if {$next eq ";"} break
                    if {$next ne ","} {
                        error "expected ',' or ';' after $name, found '$next'"
                    }
                }
            }
            assign {
                reader::next
                set left [expression $ranges]
                reader::expect =
                set right [expression $ranges]
                reader::expect \;
                if {[llength $left] != [llength $right]} {
                    error "assign of [llength $right] bits to [llength $left] bits"
                }
                foreach a $left b $right {
                    lappend aliases [list $a $b]
                }
            }
            default {
                set cell [reader::name]
                set instance [reader::name]
                if {[dict exists $instances $instance]} {
                    error "instance $instance appears twice"
                }
                reader::expect (
                set pins {}
                if {[reader::peek] ne ")"} {
                    while 1 {
                        if {[reader::next] ne "."} {
                            error "instance $instance: only named connections are read"
                        }
                        set pin [reader::name]
                        reader::expect (
                        if {[reader::peek] eq ")"} {
                            error "instance $instance: pin $pin is not connected"
                        }
                        set bits [expression $ranges]
                        reader::expect )
                        if {[llength $bits] != 1} {
                            error "instance $instance: pin $pin takes [llength $bits] bits"
                        }
                        if {[dict exists $pins $pin]} {
                            error "instance $instance: pin $pin is connected twice"
                        }
                        dict set pins $pin [lindex $bits 0]
                        set next [reader::next]
                        if {$next eq ")"} break
                        if {$next ne ","} {
                            error "instance $instance: expected ',' or ')', found '$next'"
                        }
                    }
                } else {
                    reader::next
                }
                reader::expect \;
                dict set instances $instance [dict create cell $cell pins $pins]
            }
        }
    }
    if {[reader::peek] ne ""} {
        error "text after endmodule: '[reader::peek]'"
    }

    # ports in header order
    set ports {}
    foreach name $order {
        if {![dict exists $directions $name]} {
            error "port $name has no direction"
        }
        dict set ports $name [dict create direction [dict get $directions $name] \
            bits [bus_bits $name [dict get $ranges $name]]]
    }
    return [dict create module $module ports $ports instances $instances aliases $aliases]
}

proc gatenet::read {path} {
    return [parse [textfile::read $path]]
}

# ---------------------------------------------------------------------------
# Cell library
# ---------------------------------------------------------------------------

# Port list of every .subckt in a SPICE library, by cell name
proc gatenet::library {text} {
    set cells {}
    set card {}
    foreach line [concat [split $text \n] {{}}] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            append card " $rest"
            continue
        }
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set cells [lindex $words 1] $ports
        }
        set card $line
    }
    if {![dict size $cells]} {
        error "no .subckt in the cell library"
    }
    return $cells
}

# ---------------------------------------------------------------------------
# SPICE names
# ---------------------------------------------------------------------------

# in[3] becomes in_3, and every other character that SPICE treats
# specially becomes an underscore.
proc gatenet::spice_name {bit} {
    regsub -all {\[([0-9]+)\]} $bit {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Net of every bit that an assign joins to others. A port bit names its
# net, and a constant ties it to a supply.
proc gatenet::nets {design} {
    set port_bits {}
    dict for {name port} [dict get $design ports] {
        foreach bit [dict get $port bits] {
            dict set port_bits $bit 1
        }
    }

    # merged groups
    set group {}
    foreach pair [dict get $design aliases] {
        set members {}
        foreach bit $pair {
            if {[dict exists $group $bit]} {
                lappend members {*}[dict get $group $bit]
            } else {
                lappend members $bit
            }
        }
        set members [lsort -unique $members]
        foreach bit $members {
            dict set group $bit $members
        }
    }

    # one name a group
    set nets {}
    dict for {bit members} $group {
        set fixed {}
        foreach member $members {
            if {[dict exists $port_bits $member] || [string match 1'b* $member]} {
                lappend fixed $member
            }
        }
        if {[llength $fixed] > 1} {
            error "[join $fixed { and }] are joined by assigns"
        }
        dict set nets $bit [lindex [concat $fixed $members] 0]
    }
    return $nets
}

proc gatenet::node {nets bit} {
    variable supplies
    if {[dict exists $nets $bit]} {
        set bit [dict get $nets $bit]
    }
    switch -- $bit {
        1'b0 {return [lindex $supplies 1]}
        1'b1 {return [lindex $supplies 0]}
    }
    return [spice_name $bit]
}

# ngspice folds case, so two nets may not share a folded name, and no net
# may take a supply name.
proc gatenet::check_names {nets bits} {
    variable supplies
    set owners {}
    foreach bit $bits {
        set net [expr {[dict exists $nets $bit] ? [dict get $nets $bit] : $bit}]
        if {[string match 1'b* $net]} {
            continue
        }
        set key [string tolower [spice_name $net]]
        if {$key in [string tolower $supplies]} {
            error "net $net takes a supply name"
        }
        if {[dict exists $owners $key] && [dict get $owners $key] ne $net} {
            error "nets [dict get $owners $key] and $net both become [spice_name $net]"
        }
        dict set owners $key $net
    }
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

# Ports follow the module header, buses most significant bit first, and
# the supplies come last. Every cell pin is connected by name.
proc gatenet::subckt {design cells} {
    variable supplies
    set nets [nets $design]
    set module [dict get $design module]

    # ports
    set ports {}
    set bits {}
    foreach {name port} [dict get $design ports] {
        foreach bit [dict get $port bits] {
            lappend ports [node $nets $bit]
            lappend bits $bit
        }
    }

    # instances
    set lines {}
    set names {}
    dict for {instance item} [dict get $design instances] {
        set cell [dict get $item cell]
        set pins [dict get $item pins]
        if {![dict exists $cells $cell]} {
            error "instance $instance: cell $cell is not in the library"
        }
        set name x[spice_name $instance]
        if {[dict exists $names [string tolower $name]]} {
            error "instances [dict get $names [string tolower $name]] and $instance both become $name"
        }
        dict set names [string tolower $name] $instance
        set words [list $name]
        foreach pin [dict get $cells $cell] {
            if {$pin in $supplies} {
                lappend words $pin
                continue
            }
            if {![dict exists $pins $pin]} {
                error "instance $instance: pin $pin of $cell is not connected"
            }
            set bit [dict get $pins $pin]
            lappend words [node $nets $bit]
            lappend bits $bit
            dict unset pins $pin
        }
        if {[dict size $pins]} {
            error "instance $instance: $cell has no pin [join [dict keys $pins] {, }]"
        }
        lappend lines "[join $words] $cell"
    }
    check_names $nets $bits

    set text ".subckt $module [join $ports] [join $supplies]\n"
    append text [join $lines \n] \n
    append text ".ends $module\n"
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/gatenet.tcl NETLIST.v LIBRARY.spice OUTPUT.spice"
        exit 1
    }
    lassign $argv source library output
    if {[catch {
        set design [gatenet::read $source]
        set cells [gatenet::library [textfile::read $library]]
        textfile::write $output [gatenet::subckt $design $cells]
    } message]} {
        puts stderr "gatenet: $message"
        exit 1
    }
}
