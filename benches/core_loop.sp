integrator loop gain on the extracted core
* ---------------------------------------------------------------------------
* core_loop.sp  loop gain of the drawn core, broken at the OTA gate
* ---------------------------------------------------------------------------
* benches/core_loop.tcl moves the input devices' gates off VG onto the port
* GATE of a copy of the extracted core, then runs this deck.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/iint_mirror.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdda    vdda     0        {vdd}
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias
rcmp    vdda     ib_cmp   100k

* ---------------------------------------------------------------------------
* Drawn core
* ---------------------------------------------------------------------------
xcore   vdda 0 sensep sensen inp inn vg vint vcm ib_ota
+       p0 p0b p1 p1b p2 p2b p3 p3b p4 p4b p5 p5b p6 p6b p7 p7b p8 p8b
+       sel sel_b sel sel_b sel sel_b sel sel_b
+       up upb dn dnb s1 s2 0 vdda gate core

* The probe sits between VG, which keeps Cint and every drawn load, and the
* moved gates, which draw no current, so T = -v(vg)/v(gate) is exact.
vprobe  gate     vg       dc 0 ac 1

* DC point: 1 TH with 1.1 V from VINT to VG, open at every frequency used
vshift  vint     vshift_l 1.1
lservo  vshift_l vg       1e12

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
xiint   ib_iint vg vdda 0 iint_mirror
ccmp    vint     0        50f

* bridge on its source impedance and 100 pF of cable
rsensep sensep   vdda     10
rsensen sensen   0        10
rinp    inp      bridge   1.5k
rinn    inn      bridge   1.5k
ccabp   inp      0        100p
ccabn   inn      0        100p
vbridge bridge   0        1.65

* ---------------------------------------------------------------------------
* Switch states
* ---------------------------------------------------------------------------
* Taps off, every Ci idle, UP open and DN closed, as in the integrator bench,
* and the park released
vpoff   p0       0        0
vpon    p0b      0        {vdd}
rp1     p1 p0 1
rp2     p2 p0 1
rp3     p3 p0 1
rp4     p4 p0 1
rp5     p5 p0 1
rp6     p6 p0 1
rp7     p7 p0 1
rp8     p8 p0 1
rp1b    p1b p0b 1
rp2b    p2b p0b 1
rp3b    p3b p0b 1
rp4b    p4b p0b 1
rp5b    p5b p0b 1
rp6b    p6b p0b 1
rp7b    p7b p0b 1
rp8b    p8b p0b 1
vsel    sel      0        0
vselb   sel_b    0        {vdd}
vup     up       0        0
vupb    upb      0        {vdd}
vdn     dn       0        {vdd}
vdnb    dnb      0        0

* S2 closed first, then open; s1 follows vdda - vs1
vs2     s2       0        {vdd}
vs1     vdda     s1       {vdd}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control

* S2 closed
op
let iint_ua = abs(i(vshift))*1e6
let vth_v = v(vth)
echo "iint_ua = $&iint_ua"
echo "vth_v = $&vth_v"
ac dec 40 1 1g
let t    = -v(vg)/v(gate)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
meas ac gain_c   find tdb at=10
meas ac ugf_c    when tdb=0 cross=1
meas ac ph_c     find tph when tdb=0 cross=1
meas ac ph_cl    find tph when tdb=0 cross=last
let pm_closed = 180 + (ph_c + ph_cl - abs(ph_c - ph_cl))/2
let ugf_c_mhz = ugf_c/1e6
echo "dc_gain_db_closed = $&gain_c"
echo "ugf_mhz_closed = $&ugf_c_mhz"
echo "pm_closed = $&pm_closed"
set pm_closed_kept = "$&pm_closed"

* S2 open, S1 closed
alter vs2 dc = 0
alter vs1 dc = 0
op
ac dec 40 1 1g
let t    = -v(vg)/v(gate)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
meas ac gain_o   find tdb at=10
meas ac ugf_o    when tdb=0 cross=1
meas ac ph_o     find tph when tdb=0 cross=1
meas ac ph_ol    find tph when tdb=0 cross=last
let pm_open = 180 + (ph_o + ph_ol - abs(ph_o - ph_ol))/2
let ugf_o_mhz = ugf_o/1e6
echo "dc_gain_db_open = $&gain_o"
echo "ugf_mhz_open = $&ugf_o_mhz"
echo "pm_open = $&pm_open"

let pm_c = $pm_closed_kept
let pm_deg = (pm_c + pm_open - abs(pm_c - pm_open))/2
echo "pm_deg = $&pm_deg"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
