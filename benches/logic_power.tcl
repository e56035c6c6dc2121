# ---------------------------------------------------------------------------
# logic_power.tcl  sequencer supply power on transistors, by window
# ---------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set bench logic_power
source [file join $root tcl benchenv.tcl]
source [file join $root tcl textfile.tcl]
source [file join $root tcl ngrun.tcl]
source [file join $root tcl gatenet.tcl]
source [file join $root tcl outdecode.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set gates      [file join $root build logic sequencer_cells.v]
set cell_kit   ihp-sg13g2/libs.ref/sg13g2_stdcell

# times in ns, with the clock falling at multiples of the period
set period     250
set interval   36
set cmp_width  1500
set first_cmp  20
set release    1010
set edge       2
set edge_steps 10

# Each window starts 100 ns after a falling clock edge, so every flop has
# its clock low and the sample points fall 25 ns before each rising edge.
# CMP rises 80 ns into the window, so trip is low at the start as well.
set window_lead 100
set cmp_delay   80

# Windows are taken from the first frame after the start, nine intervals
# into each phase. The wait, the recovery dumps and the priming interval
# come before the frame's first OUT edge and take about six intervals of
# CMP here.
set into_phase    9
set intervals_run 120

set phases {offset signal reference}

# Slave latch nodes that hold Q and its complement. With the clock low the
# slave holds, and Q follows net5 through two inverters.
set storage {sg13g2_dfrbpq_1 {net5 net2}}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

if {[llength $argv]} {
    fail "usage: tclsh benches/logic_power.tcl (settings from the SIGNOFF_* environment)"
}
set folder   [require_env SIGNOFF_DIR]
set header   [require_env SIGNOFF_HEADER]
set vddd     [require_env SIGNOFF_VDDD]
set pdk_root [require_env PDK_ROOT]
if {![string is double -strict $vddd] || $vddd <= 0} {
    fail "SIGNOFF_VDDD is not a supply voltage: '$vddd'"
}

if {[catch {textfile::read [file join $folder run.log]} log]} {
    fail $log
}
if {![regexp -line {^\s*analog_mw\s*=\s*(\S+)\s*$} $log -> analog_mw]
    || ![string is double -strict $analog_mw]} {
    fail "no analog_mw figure in [file join $folder run.log]"
}

if {[catch {textfile::read $header} header_text]} {
    fail $header_text
}
if {![regexp -line -nocase {^\s*\.lib\s+\S*/cornerMOSlv\.lib\s+\S+\s*$} $header_text]} {
    fail "no LV MOS library line in $header"
}

set library [file join $pdk_root $cell_kit spice sg13g2_stdcell.spice]
set models  [file join $pdk_root $cell_kit verilog]
if {![file readable $gates]} {
    fail "no gate netlist at $gates (make sequencer)"
}
foreach path [list $library [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

set work [file join $folder logic_power]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------

if {[catch {
    set design [gatenet::read $gates]
    set cells  [gatenet::library [textfile::read $library]]
    textfile::write [file join $work sequencer.spice] [gatenet::subckt $design $cells]
} message]} {
    fail "$gates: $message"
}
set module [dict get $design module]
set nets   [gatenet::nets $design]

set port_bits {}
dict for {name port} [dict get $design ports] {
    lappend port_bits {*}[dict get $port bits]
}
if {[llength $port_bits] != 24 || [lindex $port_bits 0] ne "in\[4\]" || [lindex $port_bits 5] ne "out\[18\]"} {
    fail "$module does not have the ports in\[4:0\] and out\[18:0\]"
}
set out_bits [lrange $port_bits 5 end]

# Flops in a fixed order. Any other storage cell has no map to its nodes.
set flops {}
dict for {instance item} [dict get $design instances] {
    set cell [dict get $item cell]
    if {[dict exists $storage $cell]} {
        lappend flops $instance
    } elseif {[regexp {^sg13g2_(df|dl[hl]|sdf|lgcp|slgcp|sighold)} $cell]} {
        fail "instance $instance: no storage nodes known for $cell"
    }
}
if {![llength $flops]} {
    fail "no flops in $gates"
}

# Verilog and SPICE names of a flop pin's net
proc verilog_path {instance pin} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $instance]} {
        return "dut.$instance.$pin"
    }
    return "dut.\\$instance .$pin"
}

proc spice_node {bit} {
    set net [expr {[dict exists $::nets $bit] ? [dict get $::nets $bit] : $bit}]
    if {$net in $::port_bits} {
        return [gatenet::spice_name $net]
    }
    return "xseq.[gatenet::spice_name $net]"
}

# ---------------------------------------------------------------------------
# Gate-level run
# ---------------------------------------------------------------------------
# A row is printed 25 ns before every rising clock edge: the clock count,
# the output word, then each flop's Q and clock pin.

set clocks [expr {$first_cmp + ($intervals_run + 1) * $interval}]
set probes [join [lmap instance $flops {
    format "%s, %s" [verilog_path $instance Q] [verilog_path $instance CLK]
}] ",\n        "]

set bench "`timescale 1ns / 1ps
module window_tb;
  logic clk = 1'b0, rst_n, en = 1'b1, fast = 1'b1, cmp = 1'b0;
  wire \[18:0\] out;

  $module dut (.in({clk, rst_n, en, fast, cmp}), .out(out));

  initial begin
    #1 rst_n = 1'b0;
    #[expr {$release - 1}] rst_n = 1'b1;
  end

  initial begin
    #[expr {$period / 2}];
    forever begin
      clk = 1'b1;
      #[expr {$period / 2}] clk = 1'b0;
      #[expr {$period / 2}];
    end
  end

  initial begin
    #[expr {$first_cmp * $period + $window_lead + $cmp_delay}];
    forever begin
      cmp = 1'b1;
      #$cmp_width cmp = 1'b0;
      #[expr {$interval * $period - $cmp_width}];
    end
  end

  initial begin
    #$window_lead;
    for (int count = 0; count < $clocks; count++) begin
      \$display(\"%0d %b %b\", count, out, {
        $probes});
      #$period;
    end
    \$finish;
  end
endmodule
"
textfile::write [file join $work window_tb.sv] $bench

set compile [list iverilog -g2012 -Wno-timescale -o [file join $work window_tb.vvp] \
    [file join $work window_tb.sv] $gates \
    [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
if {[catch {exec {*}$compile > [file join $work iverilog.log] 2>@1}]} {
    fail "iverilog failed, see [file join $work iverilog.log]"
}
if {[catch {exec vvp -n [file join $work window_tb.vvp] > [file join $work window_tb.log] 2>@1}]} {
    fail "vvp failed, see [file join $work window_tb.log]"
}

set rows {}
foreach line [split [textfile::read [file join $work window_tb.log]] \n] {
    if {[regexp {^(\d+) ([01xz]{19}) ([01xz]+)$} $line -> count word probes]} {
        dict set rows $count [list $word $probes]
    }
}
if {[dict size $rows] != $clocks} {
    fail "gate-level run gave [dict size $rows] rows, expected $clocks"
}

# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

# sel and tap give the phase
proc phase_of {word} {
    set select [string range $word 6 18]
    if {[string match {*[xz]*} $select]} {
        return unknown
    }
    if {$select eq "0000000000000"} {
        return offset
    }
    if {$select eq "1111000000001"} {
        return signal
    }
    return reference
}

# first interval that starts at or after OUT's first rise
set first_window {}
for {set index 0} {$index < $intervals_run} {incr index} {
    set start [expr {$first_cmp + $index * $interval}]
    if {[string index [lindex [dict get $rows $start] 0] 1] eq "1"} {
        set first_window $index
        break
    }
}
if {$first_window eq ""} {
    fail "OUT never rises in the gate-level run"
}
puts "# frame from interval $first_window of CMP"

# A window counts for a phase when the selection at both its ends is of
# that phase, and the one taken is the ninth in a row.
set chosen {}
set run_phase {}
set run_length 0
for {set index $first_window} {$index < $intervals_run} {incr index} {
    set start [expr {$first_cmp + $index * $interval}]
    set phase [phase_of [lindex [dict get $rows $start] 0]]
    if {$phase ne [phase_of [lindex [dict get $rows [expr {$start + $interval}]] 0]]} {
        set phase mixed
    }
    if {$phase eq $run_phase} {
        incr run_length
    } else {
        set run_phase $phase
        set run_length 1
    }
    if {$run_length == $into_phase && $phase in $phases && ![dict exists $chosen $phase]} {
        dict set chosen $phase $start
    }
}
foreach phase $phases {
    if {![dict exists $chosen $phase]} {
        fail "the gate-level run has no $phase window"
    }
}

# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------

set window_ns [expr {$interval * $period}]
set rise_at   [expr {$period / 2 - $window_lead}]
if {$rise_at < 0} {
    incr rise_at $period
}

# Pulses with every edge cut into short straight pieces. Most of the clock
# energy is crowbar current in the flops' clock inverters, and with only
# the corners as time points its integral moved by a third with reltol.
# Pieces of 0.2 ns hold it within 1 %. A repeating PWL (r=0) stopped
# early without an error, so the whole window is written out.
proc pulses {delay width period length} {
    global edge edge_steps vddd
    set points {{0 0}}
    for {set start $delay} {$start < $length} {set start [expr {$start + $period}]} {
        foreach {from to} [list 0 $vddd $vddd 0] middle [list $start [expr {$start + $width}]] {
            for {set step 0} {$step <= $edge_steps} {incr step} {
                set time  [expr {$middle - $edge / 2.0 + $edge * $step / double($edge_steps)}]
                set level [expr {$from + ($to - $from) * $step / double($edge_steps)}]
                if {$time < $length} {
                    lappend points "[format %.7gn $time] [format %.6g $level]"
                }
            }
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
    }
    return "pwl(\n[join $lines \n])"
}

set saves {}
set names {}
foreach bit $out_bits {
    set index [scan [lindex [regexp -inline {\d+} $bit] 0] %d]
    lappend saves "let o$index = v([spice_node $bit])"
    lappend names o$index
}
foreach instance $flops index [lsearch -all $flops *] {
    set q [dict get $design instances $instance pins Q]
    lappend saves "let q$index = v([spice_node $q])"
    lappend names q$index
}
set vectors [lsort -unique [lmap line $saves {lindex [regexp -inline {v\([^)]+\)} $line] 0}]]

set figures {}
foreach phase $phases {
    set start [dict get $chosen $phase]
    set run [file join $work $phase]
    file mkdir $run
    lassign [dict get $rows $start] word probes

    # state of the start row
    set conditions {}
    foreach instance $flops index [lsearch -all $flops *] {
        set q     [string index $probes [expr {2 * $index}]]
        set clock [string index $probes [expr {2 * $index + 1}]]
        if {$q ni {0 1}} {
            fail "$phase window: $instance has Q = $q at the start"
        }
        if {$clock ne "0"} {
            fail "$phase window: $instance has its clock at $clock at the start"
        }
        lassign [dict get $storage [dict get $design instances $instance cell]] true_node false_node
        set prefix "xseq.x[gatenet::spice_name $instance]"
        lappend conditions "v($prefix.$true_node)=[expr {$q * $vddd}]" \
            "v($prefix.$false_node)=[expr {(1 - $q) * $vddd}]"
    }

    # output loads on a supply of their own
    set loads {}
    foreach bit $out_bits {
        set cell [expr {$bit eq "out\[17\]" ? "sg13g2_buf_4" : "sg13g2_buf_1"}]
        set node [gatenet::spice_name $bit]
        lappend loads "xload_$node load_$node $node vload 0 $cell"
    }

    set ports [lmap bit $port_bits {gatenet::spice_name $bit}]
    set deck "sequencer $phase window on transistors
$header_text
.include [file join $work sequencer.spice]
.include $library

vlogic  vlogic 0 $vddd
vload   vload  0 $vddd
vclk    [lindex $ports 0] 0 [pulses $rise_at [expr {$period / 2}] $period $window_ns]
vrst    [lindex $ports 1] 0 $vddd
ven     [lindex $ports 2] 0 $vddd
vfast   [lindex $ports 3] 0 $vddd
vcmp    [lindex $ports 4] 0 [pulses $cmp_delay $cmp_width $window_ns $window_ns]

xseq [join $ports] vlogic 0 $module
[join $loads \n]

.ic [join $conditions "\n+ "]

* The default tolerances stopped with 'timestep too small' on a flop's
* output, 8 us into a window.
.options method=trap abstol=1e-10 chgtol=1e-13
.tran ${period}n ${window_ns}n

.control
save vlogic#branch [join $vectors]
run
rusage all
[join $saves \n]
let current = -vlogic#branch
set wr_singlescale
set wr_vecnames
wrdata supply.dat current
linearize [join $names]
wrdata states.dat [join $names]
.endc
.end
"
    textfile::write [file join $run run.sp] $deck

    set begun [clock milliseconds]
    if {[catch {ngrun::run $run $pdk_root} message]} {
        fail "$phase window: $message"
    }
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]
    regexp -line {^Total analysis time \(seconds\) = (\S+)} $message -> analysis
    puts [format "# %s window: clock %d, %.0f s analysis, %.0f s wall" $phase $start $analysis $wall]

    # start state against the gate-level run, at every sample point
    if {[catch {
        set supply [outdecode::read_table [file join $run supply.dat]]
        set states [outdecode::read_table [file join $run states.dat]]
    } message]} {
        fail "$phase window: $message"
    }
    set times [outdecode::column $states time]
    if {[llength $times] != $interval + 1} {
        fail "$phase window: [llength $times] sample points, expected [expr {$interval + 1}]"
    }
    for {set point 0} {$point <= $interval} {incr point} {
        lassign [dict get $rows [expr {$start + $point}]] word probes
        set expected {}
        foreach name $names {
            if {[string index $name 0] eq "o"} {
                lappend expected [string index $word [expr {18 - [string range $name 1 end]}]]
            } else {
                lappend expected [string index $probes [expr {2 * [string range $name 1 end]}]]
            }
        }
        foreach name $names want $expected {
            set value [lindex [outdecode::column $states $name] $point]
            set got [expr {$value > 0.7 * $vddd ? 1 : ($value < 0.3 * $vddd ? 0 : "x")}]
            if {$got ne $want} {
                fail [format "%s window: %s is %.3f V at %d ns, the gate-level run has %s" \
                    $phase $name $value [expr {$point * $period}] $want]
            }
        }
    }

    # mean supply current over the window
    set time    [outdecode::column $supply time]
    set current [outdecode::column $supply current]
    set charge 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        set charge [expr {$charge + ($t1 - $t0) * ($i0 + $i1) / 2}]
    }
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    if {abs($span - $window_ns * 1e-9) > 1e-9} {
        fail "$phase window: the run covers $span s"
    }
    dict set figures $phase [expr {$charge / $span * $vddd * 1e3}]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set logic_mw 0.0
foreach phase $phases {
    puts [format "logic_%s_mw = %.6f" $phase [dict get $figures $phase]]
    set logic_mw [expr {$logic_mw + [dict get $figures $phase] / [llength $phases]}]
}
puts [format "logic_mw = %.6f" $logic_mw]
puts [format "total_mw = %.6f" [expr {$analog_mw + $logic_mw}]]
