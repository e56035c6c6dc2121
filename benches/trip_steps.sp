* ---------------------------------------------------------------------------
* trip_steps.sp  breakpoints every 0.35 ns through the phase-ending trips
* ---------------------------------------------------------------------------
* Bench-side only: every element here reads the circuit and drives nothing
* in it. ngspice has one step limit for a whole transient, so the fine steps
* come from the corners of an XSPICE square source, which are breakpoints,
* while a window is open. The window opens when VINT falls to 40 mV above
* VTH, which covers the 5 mV band and up to about 35 mV of comparator offset
* in a mismatch sample (one sample of a CI run tripped 16 to 22 mV above
* VTH), and closes 250 ns after CMP rises, when OUT has settled.
* fine_steps = 0 turns the window off for a reference run
* whose step limit alone is fine enough, and every_trip = 1 opens it at
* every trip for a reference run of the conversion.
.param fine_steps = 1
.param every_trip = 0
.subckt trip_steps VINT VTH CMP OUT

* readers
bband   band   0 v = v(VINT) - v(VTH)
aband   [band] [far] band_level
.model band_level adc_bridge (in_low=0.03999 in_high=0.04 rise_delay=0.1n fall_delay=0.1n)
alogic  [OUT CMP] [out_d cmp_d] logic_level
.model logic_level adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n)

* 250 ns after the trip
alate   cmp_d late  trip_delay
.model trip_delay d_buffer (rise_delay=250n fall_delay=1n)

* Trips counted from the first rise of OUT, the frame's first phase
* boundary. The trip behind that rise comes before it and is not counted,
* so the 32nd trip after it, the next boundary, comes while the count is 31.
bone    one    0 v = 1
aone    [one] [high] band_level
astart  high out_d low low started started_n start_flop
.model start_flop d_dff (clk_delay=0.1n set_delay=0.1n reset_delay=0.1n)
arun    started_n hold gate_buffer
.model gate_buffer d_buffer (rise_delay=0.1n fall_delay=0.1n)
acount0 high cmp_d    low hold count0 next0 count_flop
acount1 high next0    low hold count1 next1 count_flop
acount2 high next1    low hold count2 next2 count_flop
acount3 high next2    low hold count3 next3 count_flop
acount4 high next3    low hold count4 next4 count_flop
.model count_flop d_tff (clk_delay=0.1n set_delay=0.1n reset_delay=0.1n)
alow    high low gate_inverter
.model gate_inverter d_inverter (rise_delay=0.1n fall_delay=0.1n)
alast   [count0 count1 count2 count3 count4] last gate_and
.model gate_and d_and (rise_delay=0.1n fall_delay=0.1n)
bevery  every  0 v = {every_trip}
aevery  [every] [at_every] band_level
aboundary [last hold at_every] boundary gate_or
.model gate_or d_or (rise_delay=0.1n fall_delay=0.1n)

* window: from VINT entering the band until the trip, then until the
* delayed copy of the trip arrives, at a boundary only
acmp_n  cmp_d  cmp_n  gate_inverter
alate_n late   late_n gate_inverter
afar_n  far    near   gate_inverter
abefore [near cmp_n] before gate_and
aafter  [cmp_d late_n] after gate_and
aeither [before after] either gate_or
awindow [either boundary] open gate_and
aopen   [open] [window] window_level
.model window_level dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
bcontrol control 0 v = v(window) * {fine_steps}

* Breakpoint source: 714 MHz with ramps of 0.35 ns puts a corner every
* 0.35 ns while the window is open, and 1 kHz none otherwise. The spacing is
* kept off 0.5 ns, because where the step limit equals the spacing a step
* can land a rounding error short of a corner, and the next step, cut to
* that corner, is below the minimum.
asteps  control steps step_source
.model step_source square (cntl_array=[0 1] freq_array=[1e3 7.1429e8] out_low=0 out_high=1
+ duty_cycle=0.5 rise_time=0.35e-9 fall_time=0.35e-9)
rsteps  steps  0 1k
.ends trip_steps
