* ---------------------------------------------------------------------------
* whole_circuit.sp  top level with fixture, supplies and logic inputs
* ---------------------------------------------------------------------------
* The including deck sets imbalance, ccable, trelease and tstop. The soak
* moves the clock, IREF and the leads off their tuned values.
.param clock_shift = 0
.param iref_scale  = 1
.param rlead       = 10
.include spice/top.sp
.include benches/bridge_fixture.sp

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}

* reference current from its own source, with source impedance and pin load
vref    vref 0 {vdd}
iref    vref iref {10u*iref_scale}
riref   vref iref 10meg
ciref   iref 0    2p

* ---------------------------------------------------------------------------
* Bridge fixture
* ---------------------------------------------------------------------------
xbridge sensep sensen inp inn bp_p bp_n 0 bridge_fixture x={imbalance} vbridge={vdd} ccable={ccable} rlead={rlead}

* ---------------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------------
* The run starts from the operating point in the park, with RST_N low, and
* RST_N releases at trelease. With start_by_en = 1, EN then falls at
* 2 us, powering the bias down, and rises again at ten, so the frame
* measured is the one after a start by EN.
.param start_by_en = 0
.param ten         = 22u
vrst    rst_src  0 pwl(0 0 {trelease} 0 {trelease+2n} {vddd})
ven     en_src   0 pwl(0 {vddd} 2u {vddd} {2u+2n} {vddd*(1-start_by_en)} {ten} {vddd*(1-start_by_en)} {ten+2n} {vddd})
vfast   fast_src 0 {vddd}
rrst    rst_src  rst_n 1k
ren     en_src   en    1k
rfast   fast_src fast  1k

* The sequencer is a digital model, so its clock comes from a digital source.
* Its control sets the frequency to 4 MHz times 1 + clock_shift, because
* d_osc takes no parameter in its arrays.
vclk    clk_ctl 0 {clock_shift}
aclk    clk_ctl clk_d clock_source
.model clock_source d_osc (cntl_array=[-0.5 0.5] freq_array=[2e6 6e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)

* ---------------------------------------------------------------------------
* Device
* ---------------------------------------------------------------------------
xdut    vdda vddd 0 sensep sensen inp inn iref clk_d rst_n en fast out athbridge
cout    out 0 10p

* operating point aids for the switch gate drivers
.nodeset v(xdut.s1)=3.3 v(xdut.s2)=0 v(xdut.up)=3.3 v(xdut.dn)=0 v(xdut.upb)=0 v(xdut.dnb)=3.3
+ v(xdut.park)=3.3 v(xdut.parkb)=0

.include benches/setting.sp

* fine steps through the trips that end a phase, reading the circuit only
.include benches/trip_steps.sp
xsteps  xdut.vint xdut.vth xdut.cmp_i out trip_steps
.tran 20n {tstop} 0 {tmax}
