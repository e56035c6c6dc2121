integrator loop gain with Cint and the sampling load
* ---------------------------------------------------------------------------
* integrator.sp  loop gain broken at VG, S2 closed and open
* ---------------------------------------------------------------------------
.include spice/integrator.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdda    vdda     0        {vdd}
vota    vdda     vdda_ota 0
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias

* stand-in for the comparator's bias diode
rcmp    vdda     ib_cmp   100k

* ---------------------------------------------------------------------------
* Integrator, opened at the OTA gate
* ---------------------------------------------------------------------------
* The probe sits between VG, which keeps Cint and every load, and the INN
* gate, which draws no current, so T = -v(vg)/v(inn) is exact.
xint    vg inn vint vcm ib_ota vdda_ota 0 integrator_open
vprobe  inn      vg       dc 0 ac 1

* DC point: a 1 TH inductor with a 1.1 V source from VINT to VG shorts the
* loop at DC, carries Iint and puts VINT at VCM + 1.1 V. At 1 Hz its
* impedance is 600 times that of Cint, so it does not touch the loop gain.
vshift  vint     vshift_l 1.1
lservo  vshift_l vg       1e12

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
xiint   ib_iint vg vdda 0 iint_mirror
xcap    l1 l2 l3 l4 x 0 sampling_caps
xsw     busa busb l1 l2 l3 l4 x vg
+       sel1 sel1b sel1 sel1b sel1 sel1b sel1 sel1b
+       up upb dn dnb s1 s2 vdda 0 cap_switches

* wiring and bottom plates, rounded up from the extracted core
cwvg    vg       0        0.15p
cwx     x        0        0.15p
cwvint  vint     0        0.15p

* comparator input, estimated
ccmp    vint     0        50f

* buses on the bridge source impedance and 100 pF of cable
rbusa   busa     bridge   1.5k
rbusb   busb     bridge   1.5k
ccaba   busa     0        100p
ccabb   busb     0        100p
vbridge bridge   0        1.65

* ---------------------------------------------------------------------------
* Switch states
* ---------------------------------------------------------------------------
* Transfer: UP open, DN closed. Every Ci is idle, so its left plate reaches
* VSS through DN and the lower-node switch. This gave a lower phase margin
* than the phase-1 path through bus B.
vsel    sel1     0        0
vselb   sel1b    0        {vdd}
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
let ota_ua = i(vota)*1e6
let iint_ua = abs(i(vshift))*1e6
let vth_v = v(vth)
echo "ota_current_ua = $&ota_ua"
echo "iint_ua = $&iint_ua"
echo "vth_v = $&vth_v"
ac dec 40 1 1g
let t    = -v(vg)/v(inn)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
meas ac gain_c   find tdb at=10
meas ac ugf_c    when tdb=0 cross=1
meas ac ph_c     find tph when tdb=0 cross=1
meas ac ugf_cl   when tdb=0 cross=last
meas ac ph_cl    find tph when tdb=0 cross=last
let pm_closed = 180 + (ph_c + ph_cl - abs(ph_c - ph_cl))/2
let ugf_c_mhz = ugf_c/1e6
echo "dc_gain_db_closed = $&gain_c"
echo "ugf_mhz_closed = $&ugf_c_mhz"
echo "pm_closed = $&pm_closed"
set pm_closed_kept = "$&pm_closed"

* S2 open, S1 closed
* Vectors stay with their plot, so pm_closed is carried in a variable.
alter vs2 dc = 0
alter vs1 dc = 0
op
ac dec 40 1 1g
let t    = -v(vg)/v(inn)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
meas ac gain_o   find tdb at=10
meas ac ugf_o    when tdb=0 cross=1
meas ac ph_o     find tph when tdb=0 cross=1
meas ac ugf_ol   when tdb=0 cross=last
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
