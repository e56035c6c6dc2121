.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
athbridge failures
==================

1. Schematic blocks
===================

1.1 OTA connected non-inverting
-------------------------------
The first OTA draft took INN on the mirror side of the fold, which made the
integrator input non-inverting. INN was moved to the output-side fold before
the first simulation.

1.2 OTA slew below 5 V/us
-------------------------
With 20 uA output branches the slew for a 19.5 pC packet was 3.85 V/us,
because the wide-swing mirror could not carry the sink current. The branches
were raised to 30 uA (sinks of 70 uA), which gives 5.1 to 6.5 V/us.

1.3 Comparator hysteresis too large
-----------------------------------
A 0.6 uA hysteresis source gave 18 mV, because the HV PMOS input pair at
5 uA a side has only about 33 uS of gm. The source was cut to 0.16 uA
(0.5 um by 16 um), which gives 4.6 to 4.7 mV at every corner.

1.4 VCM noise from the mirrors
------------------------------
VCM was first made by a mirrored 10 uA into an rppd string. The mirror
flicker and thermal noise gave 66 uV rms on VCM from 100 Hz, and the noise
row read 2.4 to 2.6 uV against 2 uV. VCM and VTH now come from a passive
rppd string off VDDA with 20 pF on VCM, and the row reads 1.19 uV at tt.

1.5 Non-overlap latch and 'timestep too small'
----------------------------------------------
The first non-overlap driver cross-coupled two NOR gates through delay
chains. In the whole circuit, gear integration stopped with 'timestep too
small' at its switching events. The driver now delays only the turn-on of
each side, with no cross-coupling, and the dead time is 25 ns.

2. Sequencer
============

2.1 Deadlock with the comparator held high
------------------------------------------
With the trip latch held clear in reset, an EN pulse with the integrator at a
rail left CMP high with no edge, and the sequencer waited for ever. An edge
inside the clear window was lost the same way. The latch is now also set
from the clock domain when CMP is found high with the latch clear.

2.2 Bias off during RST_N
-------------------------
The bias enable was first the released reset, so RST_N also turned the OTA
off and the integrator left its operating point. The bias now follows EN
alone.

2.3 Glitch before the first reset edge
--------------------------------------
Verilator applies an asynchronous reset only on its edge, so the outputs
held the registers' zero start until the first clock, and UP opened for
125 ns. Every output of the parked state is now zero, with the registers
behind them starting from zero too (UP is kept as its complement), and the
bias power-down is active high.

3. Simulation
=============

3.1 Operating point with the sequencer model
--------------------------------------------
d_cosim drives zeros until its first evaluation. With UP and DOWN both open
at the operating point, the Ci left plates floated and the operating point
failed. Item 2.3 fixed the state, and the decks give nodesets for the
non-overlap outputs.

3.2 Sub-ns bridge edges after long steps
----------------------------------------
With the digital clock and a step limit of 20 ns or more, the 0.2 ns edges
of the sequencer's output bridges stopped gear integration with 'timestep
too small'. A PULSE clock avoided it at 44 to 100 timepoints a clock period.
The bridge edges are now 20 ns, which the kit buffers square up.

3.3 Bridge fixture parameter named like its source
--------------------------------------------------
The fixture's excitation parameter had the same name as its voltage source,
and every bridge node came out as NaN. The parameter is now vbridge.

3.4 Whole-circuit transient stops before the frame ends (open)
-------------------------------------------------------------
The reduced conversion of the whole circuit stops with 'timestep too small'
at a switching event of the control lines, at a time that changes with every
setting (between 17 us and 629 us of the about 900 us needed). The reported
node varies (iref, a kit buffer's inner node, the non-overlap inputs, or
none). A run of the same control-line chain with the analog blocks removed
completed 1.1 ms with gear and a 50 ns step limit, and with trapezoidal
integration, so the analog blocks take part. The settings tried are listed
in doc/performance.rst. In one stopped run, saved from 250 us on, the
non-overlap driver's delayed-copy node was kicked to -0.61 V by the Miller
charge of the NOR it drove, because a weak long-channel inverter drove it.
That inverter is now full strength and the node stays within the rails, but
the transient still stops (at 53 us and 85 us at tt with the final decks),
so the cause is not yet found. Until it is, the conversion and power rows
are not measured and stand in signoff/pending.
