* ---------------------------------------------------------------------------
* cap_switches.sp  Ci node selection, UP/DOWN gates, S1 and S2
* ---------------------------------------------------------------------------
.subckt cap_switches BUSA BUSB L1 L2 L3 L4 X VG
+ SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B UP UPB DN DNB S1 S2 VDDA VSS

* The VSS selections are about 15 kOhm on purpose. A Ci that falls idle
* returns its left plate to VSS through them while S1 holds X, and a fast
* return of three Ci at the end of the signal phase kicked X 0.4 V below VSS.
* At 75 ns a return still settles within the 2 us sample.

* Ci 1 upper node: bus A or VSS
xnua1  U1  SEL1  BUSA  VSS  sg13_hv_nmos w=2u l=0.45u
xpua1  U1  SEL1B BUSA  VDDA sg13_hv_pmos w=4u l=0.4u
xnuz1  U1  SEL1B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 1 lower node: bus B or VSS
xnla1  D1  SEL1  BUSB  VSS  sg13_hv_nmos w=2u l=0.45u
xpla1  D1  SEL1B BUSB  VDDA sg13_hv_pmos w=4u l=0.4u
xnlz1  D1  SEL1B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 1 UP and DOWN gates
xnup1  L1  UP     U1  VSS  sg13_hv_nmos w=2u l=0.45u
xpup1  L1  UPB    U1  VDDA sg13_hv_pmos w=4u l=0.4u
xndn1  L1  DN     D1  VSS  sg13_hv_nmos w=2u l=0.45u
xpdn1  L1  DNB    D1  VDDA sg13_hv_pmos w=4u l=0.4u

* Ci 2 upper node: bus A or VSS
xnua2  U2  SEL2  BUSA  VSS  sg13_hv_nmos w=2u l=0.45u
xpua2  U2  SEL2B BUSA  VDDA sg13_hv_pmos w=4u l=0.4u
xnuz2  U2  SEL2B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 2 lower node: bus B or VSS
xnla2  D2  SEL2  BUSB  VSS  sg13_hv_nmos w=2u l=0.45u
xpla2  D2  SEL2B BUSB  VDDA sg13_hv_pmos w=4u l=0.4u
xnlz2  D2  SEL2B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 2 UP and DOWN gates
xnup2  L2  UP     U2  VSS  sg13_hv_nmos w=2u l=0.45u
xpup2  L2  UPB    U2  VDDA sg13_hv_pmos w=4u l=0.4u
xndn2  L2  DN     D2  VSS  sg13_hv_nmos w=2u l=0.45u
xpdn2  L2  DNB    D2  VDDA sg13_hv_pmos w=4u l=0.4u

* Ci 3 upper node: bus A or VSS
xnua3  U3  SEL3  BUSA  VSS  sg13_hv_nmos w=2u l=0.45u
xpua3  U3  SEL3B BUSA  VDDA sg13_hv_pmos w=4u l=0.4u
xnuz3  U3  SEL3B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 3 lower node: bus B or VSS
xnla3  D3  SEL3  BUSB  VSS  sg13_hv_nmos w=2u l=0.45u
xpla3  D3  SEL3B BUSB  VDDA sg13_hv_pmos w=4u l=0.4u
xnlz3  D3  SEL3B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 3 UP and DOWN gates
xnup3  L3  UP     U3  VSS  sg13_hv_nmos w=2u l=0.45u
xpup3  L3  UPB    U3  VDDA sg13_hv_pmos w=4u l=0.4u
xndn3  L3  DN     D3  VSS  sg13_hv_nmos w=2u l=0.45u
xpdn3  L3  DNB    D3  VDDA sg13_hv_pmos w=4u l=0.4u

* Ci 4 upper node: bus A or VSS
xnua4  U4  SEL4  BUSA  VSS  sg13_hv_nmos w=2u l=0.45u
xpua4  U4  SEL4B BUSA  VDDA sg13_hv_pmos w=4u l=0.4u
xnuz4  U4  SEL4B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 4 lower node: bus B or VSS
xnla4  D4  SEL4  BUSB  VSS  sg13_hv_nmos w=2u l=0.45u
xpla4  D4  SEL4B BUSB  VDDA sg13_hv_pmos w=4u l=0.4u
xnlz4  D4  SEL4B VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* Ci 4 UP and DOWN gates
xnup4  L4  UP     U4  VSS  sg13_hv_nmos w=2u l=0.45u
xpup4  L4  UPB    U4  VDDA sg13_hv_pmos w=4u l=0.4u
xndn4  L4  DN     D4  VSS  sg13_hv_nmos w=2u l=0.45u
xpdn4  L4  DNB    D4  VDDA sg13_hv_pmos w=4u l=0.4u

* X switches
* S1 and S2 see X near VSS and VCM only, so NMOS alone suffices
* S1 at 200 ohm holds X within 0.1 V of VSS against the idle returns
xns1     X     S1     VSS   VSS  sg13_hv_nmos w=8u l=0.45u
xns2     X     S2     VG    VSS  sg13_hv_nmos w=4u l=0.45u
.ends cap_switches
