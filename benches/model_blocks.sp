capacitances, tap resistance, output rails and transfer of the drawn core
* ---------------------------------------------------------------------------
* model_blocks.sp  front-end model parameters from the core
* ---------------------------------------------------------------------------
* Run by benches/model.tcl with the extracted core. Each figure is read
* from the port currents of the core with its switches held in one state.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdda    vdda     0        {vdd}
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias
rcmp    vdda     ib_cmp   100k

* Each bias output is one sink, so every core and mirror that runs its own
* OTA or Iint has a bias block of its own. Two cores on one sink ran each
* OTA at half its current.
irefr   vdda     irefr    10u
xbiasr  irefr vdda ib_otar ib_cmpr ib_iintr vcmr vthr vdda 0 bias
rcmpr   vdda     ib_cmpr  100k
irefl   vdda     irefl    10u
xbiasl  irefl vdda ib_otal ib_cmpl ib_iintl vcml vthl vdda 0 bias
rcmpl   vdda     ib_cmpl  100k

* ---------------------------------------------------------------------------
* Drawn core
* ---------------------------------------------------------------------------
xcore   vdda 0 sensep sensen inp inn vg vint vcm ib_ota
+       p0 p0b p1 p1b p2 p2b p3 p3b p4 p4b p5 p5b p6 p6b p7 p7b p8 p8b
+       sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b
+       up upb dn dnb s1 s2 0 vdda core

* Bridge lines at mid-supply, INP the probe. The others are held through
* 1 GOhm, so that a tap reached by bus B is not loaded at AC.
vinp    inp      0        {vdd/2}
vmid    mid      0        {vdd/2}
rsensep sensep   mid      1g
rsensen sensen   mid      1g
rinn    inn      mid      1g

* VG and VINT held for the admittance runs
vvg     vg       0        0.5
vvint   vint     0        1.5

* ---------------------------------------------------------------------------
* Second core, VINT free
* ---------------------------------------------------------------------------
* The second core has its Ci switches idle, the park released and its own
* bridge lines, and VG held 0.1 V off VCM each way, so VINT goes to a rail.
xrail   vdda 0 mid mid mid mid vg3 vint3 vcmr ib_otar
+       0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+       0 vdda 0 vdda 0 vdda 0 vdda
+       vdda 0 0 vdda vdda 0 0 vdda core
vvg3    vg3      vcmr     0.1

* ---------------------------------------------------------------------------
* Third core, VG servoed to VINT
* ---------------------------------------------------------------------------
* Switches as on the second core. At DC the 1 TH servo closes the
* loop with VINT = VG + vshiftl, so a sweep of vshiftl gives the static
* transfer VG(VINT) over the output range, with Iint through Cint as in the
* ramp. Its slope is the inverse of the OTA's own gain, which the loop gain
* at 10 Hz understates by the feedback factor.
xloop   vdda 0 mid mid mid mid vgl vintl vcml ib_otal
+       0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+       0 vdda 0 vdda 0 vdda 0 vdda
+       vdda 0 0 vdda vdda 0 0 vdda core
xiintl  ib_iintl vgl vdda 0 iint_mirror
vshiftl vintl    vshiftl_n 1.1
lservol vshiftl_n vgl     1e12

* Iint into a held VG, 0.1 V each side of 0.5 V. The source is returned to
* ground, so that Iint stays off the VCM string.
xiintg  ib_iint vgi vdda 0 iint_mirror
vvgi    vgi      0        0.5

* ---------------------------------------------------------------------------
* Switch lines
* ---------------------------------------------------------------------------
* Each pair is set through its positive line; the complement follows.
vp0     p0       0        0
ep0     p0b      0        vdda p0 1
vp1     p1       0        0
ep1     p1b      0        vdda p1 1
vp2     p2       0        0
ep2     p2b      0        vdda p2 1
vp3     p3       0        0
ep3     p3b      0        vdda p3 1
vp4     p4       0        0
ep4     p4b      0        vdda p4 1
vp5     p5       0        0
ep5     p5b      0        vdda p5 1
vp6     p6       0        0
ep6     p6b      0        vdda p6 1
vp7     p7       0        0
ep7     p7b      0        vdda p7 1
vp8     p8       0        0
ep8     p8b      0        vdda p8 1
vsel1   sel1     0        0
esel1   sel1b    0        vdda sel1 1
vsel2   sel2     0        0
esel2   sel2b    0        vdda sel2 1
vsel3   sel3     0        0
esel3   sel3b    0        vdda sel3 1
vsel4   sel4     0        0
esel4   sel4b    0        vdda sel4 1
vup     up       0        {vdd}
eup     upb      0        vdda up 1
vdn     dn       0        0
edn     dnb      0        vdda dn 1
vs1     s1       0        {vdd}
vs2     s2       0        0

* At ss_cold the operating points of these cores with the park released
* did not converge: gmin and source stepping failed and the transient op
* stopped with 'timestep too small'. 100 TOhm from every node to ground
* carries them, and adds about 5 fA at 0.5 V, which only the printed
* leakage figures (ileak_vg_pa, ileak_x_pa) see.
.options rshunt=1e14

.control
op
let on = v(vdda)
set on = "$&on"

* ---------------------------------------------------------------------------
* X and Cint, seen from VG
* ---------------------------------------------------------------------------
* Vectors stay with their plot, so each figure is carried in a variable.
* S2 closed, S1 open: VG sees X, Cint and its own wiring.
alter vs1 dc = 0
alter vs2 dc = $on
alter @vvg[acmag] = 1
ac lin 1 100k 100k
let c = imag(-vvg#branch)/(2*pi*1e5)
set c_closed = "$&c"
alter vs2 dc = 0
ac lin 1 100k 100k
let cx_pf = ($c_closed - imag(-vvg#branch)/(2*pi*1e5))*1e12
echo "cx_pf = $&cx_pf"
alter @vvg[acmag] = 0

* Cint from VINT into the held VG
alter @vvint[acmag] = 1
ac lin 1 100k 100k
let cint_pf = imag(vvg#branch)/(2*pi*1e5)*1e12
echo "cint_pf = $&cint_pf"
alter @vvint[acmag] = 0

* ---------------------------------------------------------------------------
* Ci and bus A, seen from INP
* ---------------------------------------------------------------------------
* S1 closed, UP closed, bus A on INP, one Ci selected at a time
alter vs1 dc = $on
alter vp0 dc = $on
alter @vinp[acmag] = 1
ac lin 1 100k 100k
let c = imag(-vinp#branch)/(2*pi*1e5)
set cbus = "$&c"
let cbus_pf = c*1e12
echo "cbus_pf = $&cbus_pf"
alter vsel1 dc = $on
ac lin 1 100k 100k
let ci1_pf = (imag(-vinp#branch)/(2*pi*1e5) - $cbus)*1e12
echo "ci1_pf = $&ci1_pf"
alter vsel1 dc = 0
alter vsel2 dc = $on
ac lin 1 100k 100k
let ci2_pf = (imag(-vinp#branch)/(2*pi*1e5) - $cbus)*1e12
echo "ci2_pf = $&ci2_pf"
alter vsel2 dc = 0
alter vsel3 dc = $on
ac lin 1 100k 100k
let ci3_pf = (imag(-vinp#branch)/(2*pi*1e5) - $cbus)*1e12
echo "ci3_pf = $&ci3_pf"
alter vsel3 dc = 0
alter vsel4 dc = $on
ac lin 1 100k 100k
let ci4_pf = (imag(-vinp#branch)/(2*pi*1e5) - $cbus)*1e12
echo "ci4_pf = $&ci4_pf"
alter vsel4 dc = 0

* ---------------------------------------------------------------------------
* Divider taps through bus A
* ---------------------------------------------------------------------------
* INP joins tap T2, then T4, through two gates. The tap's Thevenin
* resistance is 7/8 and 15/8 of a segment, so the two give both.
alter vp2 dc = $on
ac lin 1 100k 100k
let r = real(1/(-vinp#branch))
set r_t2 = "$&r"
alter vp2 dc = 0
alter vp4 dc = $on
ac lin 1 100k 100k
let rseg_k = (real(1/(-vinp#branch)) - $r_t2)/1e3
let ron_k = ($r_t2 - 0.875*rseg_k*1e3)/1e3
echo "rseg_k = $&rseg_k"
echo "ron_k = $&ron_k"
alter vp4 dc = 0
alter vp0 dc = 0
alter @vinp[acmag] = 0

* ---------------------------------------------------------------------------
* Output rails
* ---------------------------------------------------------------------------
op
let vcm_v = v(vcm)
let vint_low_v = v(vint3)
echo "vcm_v = $&vcm_v"
echo "vint_low_v = $&vint_low_v"
alter vvg3 dc = -0.1
op
let vint_high_v = v(vint3)
echo "vint_high_v = $&vint_high_v"

* ---------------------------------------------------------------------------
* Leakage onto VG and X
* ---------------------------------------------------------------------------
* S1 closed and S2 open, then S2 closed and S1 open, with VG held at 0.5 V
* and VINT at 1.5 V: the held VG carries the junction and gate currents of
* VG alone, then of VG and X together.
alter vs1 dc = $on
alter vs2 dc = 0
op
let i_open = i(vvg)
set i_open = "$&i_open"
let ileak_vg_pa = -i_open*1e12
echo "ileak_vg_pa = $&ileak_vg_pa"
alter vs1 dc = 0
alter vs2 dc = $on
op
let ileak_x_pa = -(i(vvg) - $i_open)*1e12
echo "ileak_x_pa = $&ileak_x_pa"
alter vs2 dc = 0
alter vs1 dc = $on

* ---------------------------------------------------------------------------
* Iint against VG
* ---------------------------------------------------------------------------
alter vvgi dc = 0.4
op
let i_low = i(vvgi)
set i_low = "$&i_low"
alter vvgi dc = 0.6
op
let iint_slope_ns = abs(i(vvgi) - $i_low)/0.2*1e9
echo "iint_slope_ns = $&iint_slope_ns"
alter vvgi dc = 0.5

* ---------------------------------------------------------------------------
* Static transfer VG(VINT)
* ---------------------------------------------------------------------------
* From 0.3 V above VSS to 0.3 V below VDDA. benches/model.tcl keeps the
* points where VG is within 50 mV of its value at VTH.
let sweep_low = 0.3 - 0.5
let sweep_high = v(vdda) - 0.3 - 0.5
dc vshiftl $&sweep_low $&sweep_high 0.02
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(vintl) v(vgl)

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
