integrator thermal noise referred to Vout, estimated from .noise
* ---------------------------------------------------------------------------
* noise.sp  kT/C and OTA noise estimate for one phase
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so every figure here is an estimate
* from .noise on the two switch states held still. Noise is integrated from
* 100 Hz, about the inverse of one 1024-interval phase, to 10 GHz, so the
* flicker noise inside a phase is counted too.
.include spice/integrator.sp

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vdda    vdda     0        {vdd}
iref    vdda     iref     10u
cref    iref     0        1p
xbias   iref vdda ib_ota ib_cmp ib_iint vcm vth vdda 0 bias

* stand-ins for the comparator's and the Iint mirror's bias diodes
rcmp    vdda     ib_cmp   100k
riint   vdda     ib_iint  100k

* switch gate levels
von     on       0        {vdd}
voff    off      0        0

* ---------------------------------------------------------------------------
* Sampling network: S1 closed, UP closed, every Ci idle
* ---------------------------------------------------------------------------
* The Ci reach X only through their switches, so above a few MHz v(X) is
* set by the plate parasitics alone and overstates the sampled charge. The
* charge on X is read instead as the integral of the current that the
* switches deliver to it, copied into a 1 pF meter capacitor.
xcaps   ls1 ls2 ls3 ls4 xsc 0 sampling_caps
cwxs    xsc      0        0.15p
vqs     xsc      xs       0
xsws    busa busb ls1 ls2 ls3 ls4 xs vgs
+       off on off on off on off on
+       on off off on on off vdda 0 cap_switches
vvgs    vgs      0        0.5

* charge meter, 1 V per pC
fqs     qs       0        vqs      1
cqs     qs       0        1p
rqs     qs       0        1e15     noisy=0

* ---------------------------------------------------------------------------
* Transfer network: S2 closed, DN closed, OTA in its loop
* ---------------------------------------------------------------------------
* The Iint mirror is left out. Its current noise acts on the length of whole
* phases, well under 0.1 uV referred to Vout, but a .noise integral from
* 100 Hz would count it as a 1/f^2 voltage on Cint.
xint    vg vint vcm ib_ota vdda 0 integrator
xcapt   lt1 lt2 lt3 lt4 xt 0 sampling_caps
xswt    busa busb lt1 lt2 lt3 lt4 xt vg
+       off on off on off on off on
+       off on on off off on vdda 0 cap_switches

* DC point: 1 TH with 1.1 V from VINT to VG, open at every frequency used
vshift  vint     vshift_l 1.1
lservo  vshift_l vg       1e12

* wiring, rounded up from the extracted core, and the comparator input
cwxt    xt       0        0.15p
cwvg    vg       0        0.15p
cwvint  vint     0        0.15p
ccmp    vint     0        50f

* idle buses
vbus    busa     0        dc 0 ac 1
vbusb   busb     0        0

* ---------------------------------------------------------------------------
* rppd check: one resistor against 4kTR
* ---------------------------------------------------------------------------
xrtest  rtest    0        0        rppd w=1u l=20u
irtest  0        rtest    dc 0 ac 1
btemp   kelvin   0        v = temper + 273.15

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
op
let tk = v(kelvin)
set tk_kept = "$&tk"

* sampling network, charge on X
noise v(qs) vbus dec 20 100 10g
set qs_kept = "$&onoise_total"

* transfer network, voltage across Cint
* VINT alone also carries noise common to both plates above the loop
* bandwidth, which moves no charge, so the differential voltage is used.
noise v(vint,vg) vbus dec 20 100 10g
set vt_kept = "$&onoise_total"

* rppd against 4kTR over a flat band, R from the noise gain
noise v(rtest) irtest dec 10 10k 100k
let rppd_ohm = onoise_total/inoise_total
let kt       = 1.380649e-23*$tk_kept
let ratio    = onoise_total^2/(4*kt*rppd_ohm*90e3)

* ---------------------------------------------------------------------------
* Charge per interval and the figure for one phase
* ---------------------------------------------------------------------------
let n_intervals = 1024
let sum_ci      = 20e-12
let cint        = 16e-12
let qs          = 1e-12*$qs_kept
let qt          = cint*$vt_kept
let scale       = 1e6/(sqrt(n_intervals)*sum_ci)

* ota_uv holds the whole transfer network: OTA, VCM and the S2-side switches
let ktc_uv      = qs*scale
let ota_uv      = qt*scale
let vout_uv     = sqrt(qs^2 + qt^2)*scale
let qs_fc       = qs*1e15
let qt_fc       = qt*1e15
echo "qs_fc = $&qs_fc"
echo "qt_fc = $&qt_fc"
echo "ktc_uv = $&ktc_uv"
echo "ota_uv = $&ota_uv"
echo "vout_uv = $&vout_uv"
echo "rppd_noise_ratio = $&ratio"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
