* ---------------------------------------------------------------------------
* setting.sp  the simulator setting of the whole-circuit decks
* ---------------------------------------------------------------------------
* Included by benches/whole_circuit.sp and benches/trip_timing.sp, so that
* the trip-timing bench runs on the conversion's own setting.
*
* Gear, with the truncation-error tolerance that XSPICE lowers to 1 set
* back to 7. Trapezoidal integration took half the iterations but stopped
* with 'timestep too small' at ss_cold. xtrtol is read once: a later
* .option line does not change it.
* reltol 1e-3 and a 50 ns step limit.
* chgtol 1e-12 C: the truncation-error tolerance of a charge is reltol times
* the larger of the charge and chgtol. The nodes whose charge forms the
* conversion (Ci, X, VG, Cint, the bus, the bridge lines and the cable)
* hold pC to hundreds of pC and keep reltol of their own charge; the fC
* nodes of the logic cells, shifters and non-overlap drivers no longer set
* the step at every control-line edge. The iterations of a conversion fall
* from about 390,000 at the default chgtol to 110,000 to 150,000.
* Through the trips that end a phase the step is 0.35 ns, from the
* breakpoints of benches/trip_steps.sp, so OUT's edges are resolved there.
.param tmax = 50n
.options method=gear xtrtol=7 reltol=1e-3 chgtol=1e-12
