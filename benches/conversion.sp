reduced conversion of the whole circuit
* ---------------------------------------------------------------------------
* conversion.sp  reduced conversion with the bridge fixture
* ---------------------------------------------------------------------------
.param ccable = 100p
.param trelease = 1u
.param tstop  = 1.1m

* signoff substitutes the project root, which an included file cannot see
.model seq_model d_cosim (simulation="$ROOT/build/sequencer.so")
.include benches/whole_circuit.sp

* End of the run: 300 ns after OUT's fifth rise, which ends the frame, so
* a run stops at its own frame's end at every corner and imbalance. tstop
* is only the bound.
aframe  [out] [out_d] frame_level
.model frame_level adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n)
bframe1 frame_one 0 v = 1
aframe1 [frame_one] [frame_high] frame_level_one
.model frame_level_one adc_bridge (in_low=0.4 in_high=0.6)
aframe0 frame_high frame_low frame_inverter
.model frame_inverter d_inverter (rise_delay=0.1n fall_delay=0.1n)
arise0  frame_high out_d    frame_low frame_low rise0 next0 frame_flop
arise1  frame_high next0    frame_low frame_low rise1 next1 frame_flop
arise2  frame_high next1    frame_low frame_low rise2 next2 frame_flop
.model frame_flop d_tff (clk_delay=0.1n set_delay=0.1n reset_delay=0.1n)
afifth  [rise0 next1 rise2] fifth frame_and
.model frame_and d_and (rise_delay=300n fall_delay=0.1n)
aend    [fifth] [frame_end] frame_bridge
.model frame_bridge dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)

.control
stop when v(frame_end) > 0.5
save v(frame_end) v(out) v(xdut.cmp_i) v(xdut.vth) v(xdut.s1) v(xdut.s2) v(xdut.xcore.x) v(xdut.vg) v(xdut.vint) v(inp) v(inn) v(bp_p) v(bp_n) v(vdda) v(vddd) vdda#branch vddd#branch
run
* CPU, timepoints and iterations for the CPU table
rusage all

* supply power over the window of benches/power.sp, from 60 us, inside the
* frame after the start, to the end of the run, so that the stand-in power
* comes from this run
let tend = time[length(time) - 1]
meas tran vdda_avg avg vdda#branch from=60u to=$&tend
meas tran vddd_avg avg vddd#branch from=60u to=$&tend
meas tran vdda_v avg v(vdda) from=60u to=$&tend
meas tran vddd_v avg v(vddd) from=60u to=$&tend
let vdda_mw = -vdda_avg*vdda_v*1e3
let vddd_mw = -vddd_avg*vddd_v*1e3
let analog_mw = vdda_mw + vddd_mw
echo "vdda_mw = $&vdda_mw"
echo "vddd_mw = $&vddd_mw"
echo "analog_mw = $&analog_mw"
let time = time
let cmp = v(xdut.cmp_i)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let x = v(xdut.xcore.x)
let vg = v(xdut.vg)
let vint = v(xdut.vint)
let vth = v(xdut.vth)
let inp_residual = v(inp) - v(bp_p)
let inn_residual = v(inn) - v(bp_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(out) cmp s1 s2 x vg vint vth inp_residual inn_residual
.endc
.end
