reduced conversion of the whole circuit
* ---------------------------------------------------------------------------
* conversion.sp  reduced conversion with the bridge fixture
* ---------------------------------------------------------------------------
.param ccable = 100p
.param trelease = 1u
.param tstop  = 1.06m

* signoff substitutes the project root, which an included file cannot see
.model seq_model d_cosim (simulation="$ROOT/build/sequencer.so")
.include benches/whole_circuit.sp

.control
save v(out) v(xdut.cmp_i) v(xdut.vth) v(xdut.s1) v(xdut.s2) v(xdut.xcore.x) v(xdut.vg) v(xdut.vint) v(inp) v(inn) v(bp_p) v(bp_n) v(vdda) v(vddd) vdda#branch vddd#branch
run
* CPU, timepoints and iterations for the CPU table
rusage all

* supply power over the window of benches/power.sp, 60 us to 0.95 ms,
* inside the frame after the start, so that the stand-in power comes from
* this run
meas tran vdda_avg avg vdda#branch from=60u to=0.95m
meas tran vddd_avg avg vddd#branch from=60u to=0.95m
meas tran vdda_v avg v(vdda) from=60u to=0.95m
meas tran vddd_v avg v(vddd) from=60u to=0.95m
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
