park switch leakage into VG on the extracted core
* ---------------------------------------------------------------------------
* park_leak.sp  released park switch, VG at VCM, VINT over its swing
* ---------------------------------------------------------------------------
* benches/park_leak.tcl moves the VG end of switch A onto the port VGPARK of
* a copy of the extracted core, so the probe carries A's current alone.
.include $ROOT/spice/bias.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdda    vdda     0        {vdd}
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias
rcmp    vdda     ib_cmp   100k

* ---------------------------------------------------------------------------
* Drawn core, park released
* ---------------------------------------------------------------------------
* Taps off, every Ci idle, S1 closed and S2 open as in the ramp
vmid    mid      0        {vdd/2}
xcore   vdda 0 mid mid mid mid vg vint vcm ib_ota
+       0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+       0 vdda 0 vdda 0 vdda 0 vdda
+       vdda 0 0 vdda vdda 0 0 vdda vgpark core

* current from the park switch into VG
vprobe  vgpark   vg       0
evg     vg       0        vcm 0 1
vvint   vint     0        1.5

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
save vprobe#branch vg vint xcore.xpark_m
dc vvint 0.99 2.5 0.01
let ileak = vprobe#branch*1e15
let vds_a = abs(v(vg) - v(xcore.xpark_m))*1e6
meas dc ileak_top max ileak
meas dc ileak_bottom min ileak
meas dc vds_a_top max vds_a
let ileak_max_fa = (abs(ileak_top) + abs(ileak_bottom) + abs(abs(ileak_top) - abs(ileak_bottom)))/2
let ileak_low_fa = ileak[0]
let ileak_high_fa = ileak[length(ileak) - 1]
let vds_a_uv = vds_a_top
echo "ileak_low_fa = $&ileak_low_fa"
echo "ileak_high_fa = $&ileak_high_fa"
echo "ileak_max_fa = $&ileak_max_fa"
echo "vds_a_uv = $&vds_a_uv"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
