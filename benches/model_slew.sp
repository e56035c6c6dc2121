integrator slew of the drawn core
* ---------------------------------------------------------------------------
* model_slew.sp  integrator output slew for the front-end model
* ---------------------------------------------------------------------------
* Run by benches/model.tcl with the extracted core. A packet of 11 pC
* leaves VG through 22 pF, as X takes it at S2 closing.

* supplies and bias
vdda    vdda     0        {vdd}
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias
rcmp    vdda     ib_cmp   100k

* core with its Ci switches idle, S1 closed, the park released
vmid    mid      0        {vdd/2}
xcore   vdda 0 mid mid mid mid vg vint vcm ib_ota
+       0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+       0 vdda 0 vdda 0 vdda 0 vdda
+       vdda 0 0 vdda vdda 0 0 vdda core
ccmp    vint     0        50f

* DC point: 10 GOhm with 1.1 V from VINT to VG, 160 ms with Cint. The 1 TH
* of the integrator bench stopped the transient at its first step at ff_hot.
vshift  vint     vshift_l 1.1
rservo  vshift_l vg       10g

* the packet
cstep   step     vg       22p
vstep   step     0        pwl(0 0.5 0.5u 0.5 0.52u 0)

.options method=gear

.control
tran 1n 3u 0 2n
let slope = deriv(v(vint))
meas tran slew_max max slope from=0.5u to=1.5u
meas tran rise find v(vint) at=2.9u
meas tran base find v(vint) at=0.45u
let slew_v_us = slew_max/1e6
let step_v = rise - base
echo "slew_v_us = $&slew_v_us"
echo "step_v = $&step_v"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
