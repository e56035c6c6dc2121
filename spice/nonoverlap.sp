* ---------------------------------------------------------------------------
* nonoverlap.sp  break-before-make gate drivers for one switch pair
* ---------------------------------------------------------------------------
* Each side turns off at once and turns on only after its own request has
* been high for the delay, so a pair whose requests swap never overlaps.
* There is no cross-coupling, which keeps the block free of latches.
.subckt nonoverlap A B GA GAB GB GBB VDDA VSS

* side A: input complement
xpia  AB   A    VDDA VDDA sg13_hv_pmos w=1u   l=0.4u
xnia  AB   A    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* side A: turn-on delay
* long channels into 150 fF set the delay, and a full-strength inverter
* drives the NOR. A weak stage there was kicked 0.6 V below VSS by the NOR's
* Miller charge, which stopped the whole-circuit transient.
xpda  DA   AB   VDDA VDDA sg13_hv_pmos w=0.5u l=4u
xnda  DA   AB   VSS  VSS  sg13_hv_nmos w=0.5u l=4u
xcda  DA   VSS  cap_cmim w=10u l=10u
xpea  EA   DA   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xnea  EA   DA   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u

* side A: NOR of the request and its delayed copy
xpa1  PA   AB   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xpa2  NA   EA   PA   VDDA sg13_hv_pmos w=2u   l=0.4u
xna1  NA   AB   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
xna2  NA   EA   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* side A: drivers, sized for four TG gates and wiring
xpga  GAB  NA   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xnga  GAB  NA   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
xpgb  GA   GAB  VDDA VDDA sg13_hv_pmos w=4u   l=0.4u
xngb  GA   GAB  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u

* side B: input complement
xpib  BB   B    VDDA VDDA sg13_hv_pmos w=1u   l=0.4u
xnib  BB   B    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* side B: turn-on delay
xpdb  DB   BB   VDDA VDDA sg13_hv_pmos w=0.5u l=4u
xndb  DB   BB   VSS  VSS  sg13_hv_nmos w=0.5u l=4u
xcdb  DB   VSS  cap_cmim w=10u l=10u
xpeb  EB   DB   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xneb  EB   DB   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u

* side B: NOR of the request and its delayed copy
xpb1  PB   BB   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xpb2  NB   EB   PB   VDDA sg13_hv_pmos w=2u   l=0.4u
xnb1  NB   BB   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
xnb2  NB   EB   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* side B: drivers
xphb  GBB  NB   VDDA VDDA sg13_hv_pmos w=2u   l=0.4u
xnhb  GBB  NB   VSS  VSS  sg13_hv_nmos w=1u   l=0.45u
xpgc  GB   GBB  VDDA VDDA sg13_hv_pmos w=4u   l=0.4u
xngc  GB   GBB  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
.ends nonoverlap
