reduced conversion of the whole circuit
* ---------------------------------------------------------------------------
* conversion.sp  reduced conversion with the bridge fixture
* ---------------------------------------------------------------------------
.param ccable = 100p
.param trelease = 1u
.param tstop  = 1.0m

* signoff substitutes the project root, which an included file cannot see
.model seq_model d_cosim (simulation="$ROOT/build/sequencer.so")
.include benches/whole_circuit.sp

.control
save v(out) v(xdut.cmp_i) v(xdut.s1) v(xdut.s2) v(xdut.xcore.x) v(xdut.vg) v(xdut.vint) v(inp) v(inn) v(bp_p) v(bp_n)
run
let time = time
let cmp = v(xdut.cmp_i)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let x = v(xdut.xcore.x)
let vg = v(xdut.vg)
let vint = v(xdut.vint)
let inp_residual = v(inp) - v(bp_p)
let inn_residual = v(inn) - v(bp_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(out) cmp s1 s2 x vg vint inp_residual inn_residual
.endc
.end
