# ---------------------------------------------------------------------------
# model.tcl  block simulations, then conversions on the model
# ---------------------------------------------------------------------------
#   tclsh benches/model.tcl ?-reduced?
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench model
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]
source [file join $root tcl frontend.tcl]
source [file join $root tcl netlist.tcl]

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

# Full conversions over the range by default. -reduced runs 32 intervals a
# phase at the bench's own imbalance, as the transistor benches do.
set reduced 0
switch -- $argv {
    ""         {}
    "-reduced" { set reduced 1 }
    default    { fail "usage: tclsh benches/model.tcl ?-reduced?" }
}

set folder   [require_env SIGNOFF_DIR]
set header   [require_env SIGNOFF_HEADER]
set netlist  [require_env SIGNOFF_NETLIST]
set pdk_root [require_env PDK_ROOT]
set vdda     [require_env SIGNOFF_VDD]

if {$reduced} {
    set imbalances [list [require_env SIGNOFF_IMBALANCE]]
} else {
    set imbalances {-0.02 -0.015 -0.01 -0.005 0 0.005 0.01 0.015 0.02}
}
set ccable 100e-12
if {[info exists env(SIGNOFF_CCABLE)]} {
    set ccable $env(SIGNOFF_CCABLE)
}

# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

# Each deck runs in its own folder with signoff's header and cells, on the
# extracted core where it holds one. The header's parameters are set again
# before .end, so the corner wins.
set header_text [textfile::read $header]
set header_parameters [lsearch -all -inline -regexp [split $header_text \n] {(?i)^\s*\.param\s}]

# The loop gain comes from the drawn core opened at the OTA gate, as in the
# core's own sign-off. Its deck includes the bias and Iint mirror sources
# for that configuration; here they are cells of the netlist already.
if {[catch {netlist::break_gate [textfile::read $netlist] core VG GATE} broken]} {
    fail $broken
}
set open_netlist [file join $folder core_open.spice]
textfile::write $open_netlist [lindex $broken 0]

set figures {}
foreach deck {core_loop comparator model_blocks model_slew} {
    set run [file join $folder $deck]
    file mkdir $run
    set cells $netlist
    if {$deck eq "core_loop"} {
        set cells $open_netlist
        set text [textfile::read [file join $root benches $deck.sp]]
        set text [join [lsearch -all -inline -not -regexp [split $text \n] \
                            {^\.include \$ROOT/spice/(bias|iint_mirror)\.sp$}] \n]
    } elseif {[catch {ngrun::expand [file join $root benches $deck.sp] $root} text]} {
        fail $text
    }
    set body  [split $text \n]
    set title [lindex $body 0]
    set body  [string map [list {$ROOT} $root] [join [lrange $body 1 end] \n]]
    set body  [regsub -line {^\.end\s*$} $body "[join $header_parameters \n]\n.end"]
    textfile::write [file join $run run.sp] [join [list $title $header_text ".include $cells" $body] \n]

    if {[catch {ngrun::run $run $pdk_root} log]} {
        fail "$deck: $log"
    }
    set figures [dict merge $figures [frontend::figures $log]]
}

# static transfer VG(VINT) of the drawn core
if {[catch {frontend::transfer [textfile::read [file join $folder model_blocks transfer.dat]] \
                [dict get $figures vth_v]} transfer]} {
    fail "model_blocks: $transfer"
}
puts [format "ota_gain_db = %.3f" [frontend::transfer_gain_db $transfer [dict get $figures vth_v]]]

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

set image [file join $folder model.vvp]
set sources [list [file join $root model conversion_tb.sv] [file join $root model frontend.sv] \
                 [file join $root rtl sequencer.sv]]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

set errors {}
set frames {}
foreach imbalance $imbalances {
    if {[catch {frontend::parameters $figures $vdda $imbalance $ccable} parameters]} {
        fail $parameters
    }
    set tag [string map {- m + p . _} [format %+.4f $imbalance]]
    set parameter_file [file join $folder frontend_$tag.txt]
    textfile::write $parameter_file [frontend::parameter_text $parameters $transfer]

    if {[catch {exec vvp -n $image +frontend=$parameter_file +fast=$reduced 2>@1} output]} {
        fail "model run at $imbalance: $output"
    }
    textfile::write [file join $folder model_$tag.log] $output

    # The first frame after the start must be the one that decodes.
    if {[catch {
        set rises [frontend::rises $output]
        set first [dict get [outdecode::decode $rises] first]
    } message]} {
        fail "model run at $imbalance: $message"
    }
    if {$first != 0} {
        fail "model run at $imbalance: the first frame after the start does not decode, the frame starts at edge $first"
    }
    if {[catch {frontend::conversion $rises $imbalance} result]} {
        fail "model run at $imbalance: $result"
    }

    lappend errors [dict get $result error_ppm]
    lappend frames [dict get $result frame_s]
    puts [format "point imbalance %+.4f m3 %.8f error_ppm %+.3f tph1_ms %.5f tph2_ms %.5f tph3_ms %.5f frame_ms %.5f" \
              $imbalance [dict get $result m3] [dict get $result error_ppm] \
              {*}[lmap name {tph1_s tph2_s tph3_s frame_s} {expr {[dict get $result $name] * 1e3}}]]
    if {$reduced} {
        puts [format "m3 = %.8f" [dict get $result m3]]
    }
}

puts [format "m3_error_ppm = %.3f" [expr {abs([outdecode::worst $errors])}]]
puts [format "conversion_ms = %.4f" [expr {[tcl::mathfunc::max {*}$frames] * 1e3}]]
