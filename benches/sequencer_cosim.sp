sequencer co-simulation against an integrator stand-in
* ---------------------------------------------------------------------------
* sequencer_cosim.sp  Verilator sequencer with a behavioural integrator
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------

* The library is built by make sequencer. signoff writes the project root in
* for $ROOT, because each run starts in its own folder.
.model sequencer d_cosim simulation="$ROOT/build/sequencer.so" delay=1n

* first node of each list is the most significant bit
aseq [clk rst_n en fast cmp]
+    [released out_pin power_down s up_open dn sel4 sel3 sel2 sel1
+     tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0] sequencer

* ---------------------------------------------------------------------------
* Clock and pins
* ---------------------------------------------------------------------------

* The clock comes from a digital source, which costs fewer timepoints than a
* PULSE through a bridge. It is fair here only because the clock drives the
* sequencer model alone and has no analog load.
aclk 0 clk clock_4mhz
.model clock_4mhz d_osc cntl_array=[-1 1] freq_array=[4meg 4meg] duty_cycle=0.5

vrst   rst_a   0 pwl(0 0 1.1u 0 1.101u {vddd})
ven    en_a    0 {vddd}
vfast  fast_a  0 {vddd}

apins [rst_a en_a fast_a] [rst_n en fast] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* ---------------------------------------------------------------------------
* Integrator stand-in
* ---------------------------------------------------------------------------

* Iint ramps Vint down, and a packet is pumped in while dn is high (2.5 us).
* Packets give intervals of about 8 us (offset), 12 us (signal) and 9 us
* (reference), so the tester's ratio of this frame is 4.
cint   vint 0 16p
iint   vint 0 1.3u
bpump  0 vint i = v(dn_a) / {vddd} * (4.184u + 0.5254u * (v(sel1_a) + v(sel2_a) + v(sel3_a) + v(sel4_a)) / {vddd})
vth    vth  0 1.2
.ic v(vint)=0.5

* The park holds Vint at VCM (0.5 V) through 1 kOhm, a 16 ns pole against
* Cint, until released rises.
bpark  0 vint i = (1 - v(released_a) / {vddd}) * (0.5 - v(vint)) * 1m

* comparator, high while Vint is below Vth
acmp [%vd(vth vint)] [cmp] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=100n fall_delay=100n

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

aout [released out_pin power_down s up_open dn sel4 sel3 sel2 sel1 cmp]
+    [released_a out_a power_down_a s_a up_open_a dn_a sel4_a sel3_a sel2_a sel1_a cmp_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.control
save v(vint) v(cmp_a) v(out_a) v(s_a) v(up_open_a) v(dn_a) v(released_a)

* The bridges see the comparator crossing only at timepoints, so the step
* is held to 5 ns, which keeps the ratio within 1e-3 of 4.
tran 5n 1010u 0 5n uic

* The start (wait, recovery dumps, priming interval) comes before OUT's
* first rise, so the steps are counted from 100 ns before it, which takes
* in the trip that makes it.
let half = 0.5
meas tran t_out1 when v(out_a) = half rise=1
meas tran t_released when v(released_a) = half rise=1
let framed = t_out1 - 100n
let start_us = (t_out1 - t_released) * 1e6
echo "start_us = $&start_us"

* steps of the fifth interval, logic threshold 0.5 V at every corner
meas tran t_trip  when v(cmp_a) = half td=$&framed rise=5
meas tran t_s_on  when v(s_a)   = half td=$&framed rise=5
meas tran t_dump  when v(dn_a)  = half td=$&framed rise=5
meas tran t_up_off when v(up_open_a) = half td=$&framed rise=5
meas tran t_s_off when v(s_a)   = half td=$&framed fall=5
meas tran t_dn_off when v(dn_a) = half td=$&framed fall=5
meas tran t_up_on when v(up_open_a) = half td=$&framed fall=5
meas tran t_next  when v(s_a)   = half td=$&framed rise=6

let trip_to_s_ns      = (t_s_on - t_trip) * 1e9
let s_to_dump_ns      = (t_dump - t_s_on) * 1e9
let dump_skew_ns      = (t_dump - t_up_off) * 1e9
let dump_to_s_off_ns  = (t_s_off - t_dump) * 1e9
let s_off_to_dn_off_ns = (t_dn_off - t_s_off) * 1e9
let dn_off_to_up_ns   = (t_up_on - t_dn_off) * 1e9
let sample_ns         = (t_next - t_up_on) * 1e9
echo "trip_to_s_ns = $&trip_to_s_ns"
echo "s_to_dump_ns = $&s_to_dump_ns"
echo "dump_skew_ns = $&dump_skew_ns"
echo "dump_to_s_off_ns = $&dump_to_s_off_ns"
echo "s_off_to_dn_off_ns = $&s_off_to_dn_off_ns"
echo "dn_off_to_up_ns = $&dn_off_to_up_ns"
echo "sample_ns = $&sample_ns"

* OUT rises at the offset start, its half, the signal, the reference and
* the next offset start
meas tran t_out3 when v(out_a) = half rise=3
meas tran t_out4 when v(out_a) = half rise=4
meas tran t_out5 when v(out_a) = half rise=5
let tph3_us = (t_out3 - t_out1) * 1e6
let tph1_us = (t_out4 - t_out3) * 1e6
let tph2_us = (t_out5 - t_out4) * 1e6
let ratio   = (tph1_us - tph3_us) / (tph2_us - tph3_us)
echo "tph3_us = $&tph3_us"
echo "tph1_us = $&tph1_us"
echo "tph2_us = $&tph2_us"
echo "ratio = $&ratio"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc

.end
