* ---------------------------------------------------------------------------
* core.sp  drawn core: divider, switch matrix, Ci, integrator
* ---------------------------------------------------------------------------
.include integrator.sp

.subckt core VDDA VSS SENSEP SENSEN INP INN VG VINT VCM IB_OTA
+ P0 P0B P1 P1B P2 P2B P3 P3B P4 P4B P5 P5B P6 P6B P7 P7B P8 P8B
+ SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B UP UPB DN DNB S1 S2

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

* wire loads, estimated until the core is drawn
* X and VG run shielded, so their load is mostly the shield
cwx   X    VSS 1.5p
cwvg  VG   VSS 0.3p
cwa   BUSA VSS 0.4p
cwb   BUSB VSS 0.4p
cwl1  L1   VSS 50f
cwl2  L2   VSS 50f
cwl3  L3   VSS 50f
cwl4  L4   VSS 50f
cwt2  T2   VSS 30f
cwt3  T3   VSS 30f
cwt4  T4   VSS 30f
cwt5  T5   VSS 30f
cwt6  T6   VSS 30f
cwt7  T7   VSS 30f
cwt8  T8   VSS 30f
cwvi  VINT VSS 0.1p
.ends core
