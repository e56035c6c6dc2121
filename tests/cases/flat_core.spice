* flat netlist in the form of an extraction, for the netlist tests
.subckt core VDDA VSS VG VINT
+ S1 S2
X0 foldn VG tail tail sg13_hv_pmos w=20u l=0.5u
X1 foldp VCM tail tail sg13_hv_pmos w=20u l=0.5u
X2 VG VG a VSS sg13_hv_nmos w=4u l=0.45u
X3 X S2
+ VG VSS sg13_hv_nmos w=4u l=0.45u
X4 VG VINT cap_cmim w=73u l=73u
C0 VG VSS 37.5f
C1 x VG 0.076fF
C2 VSS VG 1.5e-15
C3 S2 X 0.079f
.ends core
.subckt other VG
X0 d VG s s sg13_hv_nmos w=1u l=1u
.ends other
