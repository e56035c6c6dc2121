# ---------------------------------------------------------------------------
# sequencer.sdc  timing constraints for the phase sequencer
# ---------------------------------------------------------------------------

set clk_period 250

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set clk_port   [get_ports {in[4]}]
set rst_n_port [get_ports {in[3]}]
set en_port    [get_ports {in[2]}]
set fast_port  [get_ports {in[1]}]
set cmp_port   [get_ports {in[0]}]

set switch_ports    [get_ports {out[18] out[15] out[14] out[13] out[12] out[11]
                                out[10] out[9]  out[8]  out[7]  out[6]  out[5]
                                out[4]  out[3]  out[2]  out[1]  out[0]}]
set power_down_port [get_ports {out[16]}]
set out_port        [get_ports {out[17]}]

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period $clk_port

# The comparator edge clocks the trip latch directly. It gets the clock
# period only as a placeholder, because no register captures data on it
# and every path into or out of it is bounded as a crossing.
create_clock -name cmp -period $clk_period $cmp_port

# OUT is clocked by the OR of the trip latch and the forced trip. The clock
# is generated on the gate after the latch, so its latency runs from the
# comparator pin through the latch.
set trip_pin [get_pins -of_objects [get_nets trip] -filter "direction == output"]
create_generated_clock -name trip -source $cmp_port -divide_by 1 $trip_pin

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Output budgets
# ---------------------------------------------------------------------------

# The switch drivers, the park's T-switch among them, change level once a
# step and sample nothing. They are given 50 ns after the clock edge, which
# leaves the rest of the step for the level shifters and the switches to
# settle.
set_output_delay -clock clk -max [expr {$clk_period - 50}] $switch_ports
set_output_delay -clock clk -min 0                         $switch_ports

# OUT is counted by the tester. Its delay after the trip adds to every
# edge alike, and is held to 50 ns to keep it far below an interval.
set_output_delay -clock trip -max [expr {$clk_period - 50}] $out_port
set_output_delay -clock trip -min 0                         $out_port

# The bias power-down is EN inverted, with no register on the way. The
# output delay only gives the path an end point for the bound.
set_output_delay -clock clk 0 $power_down_port
set_max_delay 50 -from $en_port -to $power_down_port

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# RST_N and EN reset the sequencer at once and are released through the
# two-stage reset synchroniser, and FAST is read through fast_sync. No
# clock outside drives them. The zero input delay only gives each a start
# point, and the bound of a tenth of the period replaces the setup check.
set async_ports [list $rst_n_port $en_port $fast_port]

set_input_delay -clock clk 0 $async_ports
set_max_delay 25 -ignore_clock_latency -from $async_ports -to [get_clocks clk]
set_false_path -hold -from $async_ports -to [get_clocks clk]

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# CMP and the trip reach the clk domain only through cmp_sync and
# trip_sync. The bound keeps their latency at two clocks.
set_max_delay 25 -ignore_clock_latency \
  -from [get_clocks {cmp trip}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {cmp trip}] -to [get_clocks clk]

# clear_n releases the trip latch one clock after a reset or a dump. An
# edge that meets the release is either kept or replaced by trip_force.
# level_next and reset_n settle at least one clock before the trip that
# reads them, so the clk to trip paths need no hold check either.
set_max_delay 25 -ignore_clock_latency \
  -from [get_clocks clk] -to [get_clocks {cmp trip}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {cmp trip}]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
