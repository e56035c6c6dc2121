comparator trip timing under the simulator setting
* ---------------------------------------------------------------------------
* trip_timing.sp  the comparator and its receiver after twelve dumps
* ---------------------------------------------------------------------------
* Each cycle is a dump-sized step of VINT from 0.1 V below VTH to 0.7 V
* above it in 200 ns, then a fall at 85 mV/us through VTH
* and on to the next step, as in the conversion. The period is 7.3 ns longer
* than a whole number of 50 ns steps, so each crossing falls at another
* point of the steps. In silicon the delay from VINT crossing VTH to CMP_I
* crossing VDDD/2 is the same at every fall; its spread over the twelve is
* the simulator's. The simulator setting and the fine steps through every
* trip are the whole-circuit decks' own, and benches/standin.tcl can
* override the setting with -option and -param as for the conversion.

.include benches/setting.sp
.include benches/trip_steps.sp

.param vt    = {0.364*vdd}
.param slope = 85e3
.param per   = 9.6073u
.param vlow  = {vt-0.1}
.param vhigh = {vlow+0.8}
.param rise  = {slope*7.3n}

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
vth     vth  0 {vt}
* the bias block sinks 10 uA from the comparator's IB pin
iib     ib   0 10u

vint    vint 0 pwl(
+ {0*per} {vlow} {0*per+0.2u} {vhigh+0*rise}
+ {1*per} {vlow} {1*per+0.2u} {vhigh+1*rise}
+ {2*per} {vlow} {2*per+0.2u} {vhigh+2*rise}
+ {3*per} {vlow} {3*per+0.2u} {vhigh+3*rise}
+ {4*per} {vlow} {4*per+0.2u} {vhigh+4*rise}
+ {5*per} {vlow} {5*per+0.2u} {vhigh+5*rise}
+ {6*per} {vlow} {6*per+0.2u} {vhigh+6*rise}
+ {7*per} {vlow} {7*per+0.2u} {vhigh+7*rise}
+ {8*per} {vlow} {8*per+0.2u} {vhigh+8*rise}
+ {9*per} {vlow} {9*per+0.2u} {vhigh+9*rise}
+ {10*per} {vlow} {10*per+0.2u} {vhigh+10*rise}
+ {11*per} {vlow} {11*per+0.2u} {vhigh+11*rise} {11*per+per} {vlow}
+ )

* the comparator with its output wiring load and the pin receiver of top.sp,
* whose output the sequencer model's input bridge reads
xcmp    vint vth cmp_a ib vdda vddd 0 comparator
cwcmp   cmp_a 0 20f
xbcmp   cmp_i cmp_a vddd 0 sg13g2_buf_1
arx     [cmp_i] [cmp_d] seq_receive
.model seq_receive adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=0.1n fall_delay=0.1n)
aload   cmp_d cmp_n load
.model load d_inverter (rise_delay=1n fall_delay=1n)

* fine steps at every trip: OUT held low keeps the window's counter unstarted
xsteps  vint vth cmp_i 0 trip_steps

.tran 20n {12*per+0.5u} 0 {tmax}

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
