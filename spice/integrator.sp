* ---------------------------------------------------------------------------
* integrator.sp  OTA with Cint and output compensation
* ---------------------------------------------------------------------------

* integrator_open keeps the OTA gate (INN) apart from VG so that the
* loop-gain testbench can break the loop there. integrator joins the two.

.subckt integrator_open VG INN VINT VCM IB VDDA VSS

xota  INN   VCM   VINT  IB  VDDA  VSS  ota

* Cint, two halves wired anti-parallel against the odd-order voltage
* coefficient. The kit model is linear, so simulation cannot show the benefit.
xcia  VG    VINT  cap_cmim w=73u   l=73u                  ; 8.0 pF, half of Cint
xcib  VINT  VG    cap_cmim w=73u   l=73u                  ; 8.0 pF, reversed half

* output compensation
xcc   VINT  VSS   cap_cmim w=25.8u l=25.8u                ; 1.0 pF, 80 deg with S2 open

.ends integrator_open

.subckt integrator VG VINT VCM IB VDDA VSS
xloop VG    VG    VINT  VCM  IB  VDDA  VSS  integrator_open
.ends integrator
