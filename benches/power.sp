supply power over a reduced conversion
* ---------------------------------------------------------------------------
* power.sp  VDDA and VDDD power over one reduced frame
* ---------------------------------------------------------------------------
.param imbalance = 0.02
.param ccable    = 100p
.param trelease  = 1u
.param tstop     = 0.95m

* signoff substitutes the project root, which an included file cannot see
.model seq_model d_cosim (simulation="$ROOT/build/sequencer.so")
.include benches/whole_circuit.sp

.control
save v(out) v(vdda) v(vddd) vdda#branch vddd#branch
run
* CPU, timepoints and iterations for the CPU table
rusage all

* average from 60 us, inside the frame after the start, to the end of the
* run, so the window follows tstop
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
.endc
.end
