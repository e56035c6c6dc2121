* ---------------------------------------------------------------------------
* level_shifter.sp  1.2 V to 3.3 V cross-coupled level shifter
* ---------------------------------------------------------------------------
.subckt level_shifter IN OUT OUTB VDDA VDDD VSS

* input complement on VDDD
xinv  INB  IN   VDDD VSS  sg13g2_inv_1

* pull-downs, driven at the source
* The gates sit at VDDD and the logic drives the sources. A gate-driven
* pull-down kicked its output 0.1 to 0.16 V below VSS at every edge through
* its gate-drain charge, and a static gate has none to give.
* wide and short because Vgs is only 1.08 V at ss and -40 C
xnpa  OUTB VDDD INB  VSS  sg13_hv_nmos w=6u   l=0.45u
xnpb  OUT  VDDD IN   VSS  sg13_hv_nmos w=6u   l=0.45u

* cross-coupled loads
* half width, because the kit cell driving each source takes part of the
* 1.08 V at ss and -40 C
* The latch drives the switch gates directly. Output inverters were left
* out to save 68 devices in the long runs, and with them the latch nodes
* inside went 0.4 V below VSS.
xppa  OUTB OUT  VDDA VDDA sg13_hv_pmos w=0.5u l=1u
xppb  OUT  OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=1u
.ends level_shifter
