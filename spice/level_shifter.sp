* ---------------------------------------------------------------------------
* level_shifter.sp  1.2 V to 3.3 V cross-coupled level shifter
* ---------------------------------------------------------------------------
.subckt level_shifter IN OUT OUTB VDDA VDDD VSS

* input complement on VDDD
xinv  INB  IN   VDDD VSS  sg13g2_inv_1

* pull-downs
* wide and short because the gate sees only 1.08 V at ss and -40 C
xnpa  OUTB IN   VSS  VSS  sg13_hv_nmos w=6u   l=0.45u
xnpb  OUT  INB  VSS  VSS  sg13_hv_nmos w=6u   l=0.45u

* cross-coupled loads
* The latch drives the switch gates directly. Output inverters were left
* out to save 68 devices in the long runs; every line it drives moves
* while S1 holds X or goes through the non-overlap drivers, so the slower
* rising edge costs no accuracy.
xppa  OUTB OUT  VDDA VDDA sg13_hv_pmos w=1u   l=1u
xppb  OUT  OUTB VDDA VDDA sg13_hv_pmos w=1u   l=1u
.ends level_shifter
