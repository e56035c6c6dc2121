comparator trip delay, release, hysteresis and swing
* ---------------------------------------------------------------------------
* comparator.sp  comparator delay, hysteresis and output swing
* ---------------------------------------------------------------------------

* supplies
vdda   vdda    0  {vdd}
vddc   vdda_c  0  {vdd}
vddd   vddd    0  {vddd}

* bias block, IREF from the tester
iref   vdda  iref  10u
xbias  iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias

* unused sinks
vpota  ib_ota   0  2
vpint  ib_iint  0  2

* device under test and its loads
xdut   vint vth cmp ib_cmp vdda_c vddd 0 comparator
xbuf   cmp_buf cmp vddd 0 sg13g2_buf_1
cwvth  vth  0  50f
cwcmp  cmp  0  20f

* VINT from the integrator through its output resistance
rint   vint_src  vint  1k
vint   vint_src  0     pwl(0 1.14 0.5u 1.14 1.5u 1.64)

.options method=gear

.control
save v(vint) v(vth) v(cmp) v(vddd) i(vddc)

* threshold at this corner
op
let vt = v(vth)
let low  = vt - 0.06
let mid  = vt + 0.44
let high = vt + 0.94
let above = vt + 0.02
let below = vt - 0.02

* The dumps are placed relative to the VTH of this corner, so that each one
* starts 0.75 us after the crossing as in the oscillator.
alter @vint[pwl] = [ 0 $&low 0.5u $&low 1.5u $&mid 7.75u $&low 8.75u $&mid 15u $&low 16u $&high 28.5u $&low 29.5u $&high 42u $&low 43u $&mid 48.25u $&above 88.25u $&below 128.25u $&above ]

* four intervals, then a slow pass for the hysteresis
tran 2n 128.25u 0 5n

let vd = v(vint) - v(vth)
let hd = v(vddd)[0]/2

* trip delay, 0.08 V/us ramp
meas tran cross1 when vd=0 fall=1 td=1.5u
meas tran cross2 when vd=0 fall=1 td=8.75u
meas tran cross3 when vd=0 fall=1 td=16u
meas tran cross4 when vd=0 fall=1 td=29.5u
meas tran trip1 when v(cmp)=$&hd rise=1 td=1.5u
meas tran trip2 when v(cmp)=$&hd rise=1 td=8.75u
meas tran trip3 when v(cmp)=$&hd rise=1 td=16u
meas tran trip4 when v(cmp)=$&hd rise=1 td=29.5u
let delays = vector(4)
let delays[0] = (trip1 - cross1)*1e9
let delays[1] = (trip2 - cross2)*1e9
let delays[2] = (trip3 - cross3)*1e9
let delays[3] = (trip4 - cross4)*1e9
let delay_ns = vecmax(delays)

* The spread comes from the 5 ns step limit. A 1 ns limit gives 0 ps.
let delay_spread_ps = (vecmax(delays) - vecmin(delays))*1e3

* release after each dump, from the start of the step
meas tran back1 when v(cmp)=$&hd fall=1 td=0.5u
meas tran back2 when v(cmp)=$&hd fall=1 td=7.75u
meas tran back3 when v(cmp)=$&hd fall=1 td=15u
meas tran back4 when v(cmp)=$&hd fall=1 td=28.5u
meas tran back5 when v(cmp)=$&hd fall=1 td=42u
let releases = vector(5)
let releases[0] = (back1 - 0.5u)*1e9
let releases[1] = (back2 - 7.75u)*1e9
let releases[2] = (back3 - 15u)*1e9
let releases[3] = (back4 - 28.5u)*1e9
let releases[4] = (back5 - 42u)*1e9
let release_ns = vecmax(releases)

* hysteresis, 1 mV/us each way
meas tran vint_fall find v(vint) when v(cmp)=$&hd rise=1 td=48.25u
meas tran vint_rise find v(vint) when v(cmp)=$&hd fall=1 td=88.25u
let hyst_mv = (vint_rise - vint_fall)*1e3

* supply current and output levels
meas tran idd avg i(vddc) from=1u to=42u
meas tran cmp_high min v(cmp) from=7.2u to=7.75u
meas tran cmp_low  max v(cmp) from=10u  to=13u
let idd_ua = -idd*1e6
let swing_ok = (cmp_high gt 1.8*hd) and (cmp_low lt 0.2*hd)

echo "delay_ns = $&delay_ns"
echo "delay_spread_ps = $&delay_spread_ps"
echo "release_ns = $&release_ns"
echo "hyst_mv = $&hyst_mv"
echo "idd_ua = $&idd_ua"
echo "swing_ok = $&swing_ok"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
