* ---------------------------------------------------------------------------
* core.sp  drawn core: divider, switch matrix, Ci, integrator
* ---------------------------------------------------------------------------
.include divider.sp
.include tap_matrix.sp
.include sampling_caps.sp
.include cap_switches.sp
.include ota.sp
.include integrator.sp
.include park_switch.sp

.subckt core VDDA VSS SENSEP SENSEN INP INN VG VINT VCM IB_OTA
+ P0 P0B P1 P1B P2 P2B P3 P3B P4 P4B P5 P5B P6 P6B P7 P7B P8 P8B
+ SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B UP UPB DN DNB S1 S2 PARK PARKB

* reference string and tap matrix
xdiv  VDDA T2 T3 T4 T5 T6 T7 T8 VSS divider
xtap  SENSEP T2 T3 T4 T5 T6 T7 T8 SENSEN INP INN BUSA BUSB
+     P0 P0B P1 P1B P2 P2B P3 P3B P4 P4B P5 P5B P6 P6B P7 P7B P8 P8B VDDA VSS
+     tap_matrix

* sampling capacitors and their switches
xcap  L1 L2 L3 L4 X VSS sampling_caps
xsw   BUSA BUSB L1 L2 L3 L4 X VG
+     SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B UP UPB DN DNB S1 S2 VDDA VSS
+     cap_switches

* integrator
xint  VG VINT VCM IB_OTA VDDA VSS integrator

* park across Cint
xpark VG VINT VCM PARK PARKB VSS park_switch

.ends core
