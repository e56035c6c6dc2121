comparator trip timing under the simulator setting
* ---------------------------------------------------------------------------
* trip_timing.sp  the comparator and its receiver on twelve falling ramps
* ---------------------------------------------------------------------------
* VINT falls through VTH at 85 mV/us, the integrator slope of the reduced
* conversion at tt, twelve times. Each fall starts 0.62 mV higher than the
* one before, so its crossing moves by 7.3 ns against the steps that follow
* the ramp's corners. In silicon the delay from VINT crossing VTH to CMP_I
* crossing VDDD/2 is the same at every fall; its spread over the twelve is
* the simulator's. The simulator setting is the whole-circuit decks' own
* (benches/setting.sp), and benches/standin.tcl can override it with -option
* and -param as for the conversion.

.include benches/setting.sp

.param vt = {0.364*vdd}

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
vth     vth  0 {vt}
* the bias block sinks 10 uA from the comparator's IB pin
iib     ib   0 10u

* falls of 102 mV over 1.2 us, returns over 0.2 us, period 2.0173 us; the
* k-th fall (k = 0 to 11) starts at vt + 58.8 mV + k * 0.62 mV
vint    vint 0 pwl(
+ 0 {vt+0.0588} 0.1000u {vt+0.05880} 1.3000u {vt-0.04320} 1.5000u {vt+0.0588}
+ 2.1173u {vt+0.05942} 3.3173u {vt-0.04258} 3.5173u {vt+0.0588} 4.1346u {vt+0.06004}
+ 5.3346u {vt-0.04196} 5.5346u {vt+0.0588} 6.1519u {vt+0.06066} 7.3519u {vt-0.04134}
+ 7.5519u {vt+0.0588} 8.1692u {vt+0.06128} 9.3692u {vt-0.04072} 9.5692u {vt+0.0588}
+ 10.1865u {vt+0.06190} 11.3865u {vt-0.04010} 11.5865u {vt+0.0588} 12.2038u {vt+0.06252}
+ 13.4038u {vt-0.03948} 13.6038u {vt+0.0588} 14.2211u {vt+0.06314} 15.4211u {vt-0.03886}
+ 15.6211u {vt+0.0588} 16.2384u {vt+0.06376} 17.4384u {vt-0.03824} 17.6384u {vt+0.0588}
+ 18.2557u {vt+0.06438} 19.4557u {vt-0.03762} 19.6557u {vt+0.0588} 20.2730u {vt+0.06500}
+ 21.4730u {vt-0.03700} 21.6730u {vt+0.0588} 22.2903u {vt+0.06562} 23.4903u {vt-0.03638}
+ 23.6903u {vt+0.0588})

* the comparator with its output wiring load and the pin receiver of top.sp,
* whose output the sequencer model's input bridge reads
xcmp    vint vth cmp_a ib vdda vddd 0 comparator
cwcmp   cmp_a 0 20f
xbcmp   cmp_i cmp_a vddd 0 sg13g2_buf_1
arx     [cmp_i] [cmp_d] seq_receive
.model seq_receive adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n)
aload   cmp_d cmp_n load
.model load d_inverter (rise_delay=1n fall_delay=1n)

.tran 20n 24.3u 0 {tmax}

.control
save v(vint) v(vth) v(cmp_i)
run
* CPU, timepoints and iterations for the CPU table
rusage all
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vint) v(vth) v(cmp_i)
.endc
.end
