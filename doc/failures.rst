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

1.6 Level shifter outputs beyond the rails
------------------------------------------
The pull-downs were driven at the gate. When a pull-down was released, its
gate fell in 0.1 to 0.3 ns from the kit inverter, and its gate-drain and
channel charge went onto an output that neither device held at that moment.
The outputs went 0.10 to 0.16 V below VSS at every edge with their real
loads, and about 15 mV above VDDA. The pull-downs are now driven at the
source with their gates at VDDD, and the cross-coupled loads are 0.5/1 um.
The outputs stay within 8 mV of the rails at every corner. Output inverters
on VDDA kept the outputs within 23 mV but put the latch nodes 0.4 V below
VSS, and NMOS keepers left 42 to 70 mV at ff_hot.

1.7 X kicked below VSS when a Ci fell idle
------------------------------------------
At the end of the signal phase three Ci returned their left plates from INN
(about 1.6 V) to VSS through the 2 um VSS selections, all at once, while the
4 um S1 held X. X fell to -0.41 V at tt, and the same happened on a smaller
scale in the reference phase, where DOWN opened in the same clock as the
selection moved, so a plate still held by DOWN followed its lower node to
VSS. DOWN now opens a clock before the selection moves, and UP closes with
the selection, so the sequence keeps its 16 clocks. The VSS selections are
0.5/2 um (about 15 kOhm), which spreads a return over about 75 ns and still
settles within the 2 us sample, and S1 is 8 um. The lowest X is now about
-0.02 V at every corner.

1.8 First interval lost at ff_hot
---------------------------------
The conversion bench started Vint at 1.35 V, only 40 mV above VTH at ff_hot,
where VTH follows VDDA to 1.31 V. The comparator tripped during reset, the
latch was set from the clock domain 1.6 us later, and the offset phase
counted 31 trips. The frame had one error and the M3 error was 6,487 ppm FS
at +2 %. The bench now starts Vint 0.3 V above VTH (0.364 VDDA + 0.3 V), so
the first trip comes after the reset release at every corner.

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

3.4 Whole-circuit transient stops on the kit's HV cards (open)
--------------------------------------------------------------
The reduced conversion of the whole circuit stops with 'timestep too small'
at a switching event of the control lines, at a time that changes with every
setting. A Newton iterate in a PSP103 device runs away to kV, the model
returns NaN, and ngspice 45 retries every smaller step from that NaN. No
setting and no circuit change tried here carries the kit's HV cards through a
frame (athbridge performance, section 5).

Cause, as far as it is known: the kit's CMOS HV cards (sg13g2_hv_nmos_psp
and sg13g2_hv_pmos_psp) carry the internal bulk-resistor network (rbulko,
rwello, rjunso, rjundo) and the gate resistance on every instance since the
kit split its CMOS and RF simulation libraries (2025-11-19). Before that
split, from the merge of its PSP parameter files (2023-10-11) on, the one HV
card multiplied all of them by rfmode, so the network was off for
rfmode = 0, as it still is in the kit's LV CMOS cards (Tool and kit notes,
section 5.1). Each HV device with the network on adds its share of runaways.
A bisection recorded in the Tool and kit notes, section 5.2, and not rerun
here, on the drawn design
(extracted core, tt, +2 %, reltol 1e-3, gear, 50 ns step limit) put derived
HV cards, with the four bulk-network parameters following rfmode, in one
block at a time and the kit's cards elsewhere: the run stopped at 62.9 us
(bias), 21.1 (comparator), 12.6 (Iint mirror), 13.1 (level shifters) and
55.2 (non-overlap drivers), and within the core at 24.1 (OTA and
integrator), 82.4 (tap matrix), 71.4 (Ci switches) and 37.9 (S1 and S2
alone), against 46.1 us with the kit's cards everywhere. With the whole core
on derived cards it passed 300 us, and so did the whole circuit. No single
block or device class is the cause, and no design change is made for it.

Fix: none in the design. The rows that need a whole run are pending with
'tool:' reasons, their benches still run on the kit's cards in CI and print
where they stop, and the same decks run on HV cards derived from the kit's
(the stand-in), in which the bulk-resistor network follows rfmode as in the
LV cards.

3.5 Phase times carried the simulator's step
--------------------------------------------
On the derived cards, the M3 error read from OUT moved between 9 and 587 ppm
FS at tt, +2 %, with the step limit and the integration method. The
simulator took one step of up to the step limit across the comparator's
flip, and OUT followed the end of that step. The post script now reads each
phase boundary from the integrator ramp before the trip behind the OUT edge
(athbridge performance, section 3), and still prints the OUT figure.
Section 3.11 gives the cause found later: trips taken early on the other
branch of the comparator's hysteresis band.

3.6 Trapezoidal integration stopped at ss_cold
----------------------------------------------
Trapezoidal integration at a 20 ns step limit took two thirds of gear's time,
but stopped with 'timestep too small' in four of five stand-in runs at
ss_cold with the final netlist, also with xtrtol 1 or xmu 0.45. The decks use
gear at a 50 ns step limit, which completed in every run at reltol 1e-3.

3.7 NaN warnings at the operating point (open)
----------------------------------------------
With ngspice's debug output on, the operating point of the whole-circuit deck
prints ten warnings of a NaN at node iref. The node name means nothing, since
it is the first node that no source fixes. From the all-zero start the
direct Newton iteration diverges in its second step, because PSP103 has no
step limiting: the level shifters sit at their balance point, and each gain
stage multiplies the overshoot up to 1e8 V. Gmin stepping then converges to
the same operating point as a start from the full solution. Source stepping,
node damping, a gmin factor of 3 and nodesets on up to 189 nodes were tried,
and each still failed at one corner, seed or start. No deck change is made.

3.8 Derived cards are not immune
--------------------------------
One stand-in run with gear, a 20 ns step limit and reltol 1e-4 stopped with
'timestep too small' at 122.7 us at tt, and the trapezoidal runs of 3.6
stopped at ss_cold. The derived cards make the stops rare, not impossible,
so the stand-in rows fail loudly when a run stops.

3.9 A later .option line did not set trtol
------------------------------------------
A run meant to try xtrtol 1 with reltol 1e-3 and chgtol 1e-12 at ff_hot,
-2 %, gave the same 149,417 iterations and the same M3 as xtrtol 7, and its
log printed "Override trtol to 7". The option came from benches/standin.tcl
after the deck's own .options line, which sets xtrtol 7; ngspice keeps the
first xtrtol, while a later reltol or chgtol does take effect. Fix: a trtol
trial edits the options line of benches/setting.sp, and the settings record's
reference overrides only reltol, chgtol, method and the step limit. With the
line edited (xtrtol 1), the same conversion took 260,280 iterations and read
488.8 ppm FS from the ramp.

3.10 rusage's elapsed time read as CPU
--------------------------------------
The first CPU table took ngspice's "Total elapsed time" of ``rusage all`` as
CPU time. It is wall time: a deck with a 2 s shell sleep after its analysis
printed 2.1 s of it against 0.08 s of CPU. Fix: tcl/ngrun.tcl writes the
shell's ``times`` after every run into cpu.txt, and tcl/cputable.tcl marks a
figure taken from rusage (a deck that signoff runs itself) with a trailing w.

3.11 The comparator's trips taken early on the other branch
-----------------------------------------------------------
With chgtol 1e-12 C, M3 read from OUT's edges moved by hundreds of ppm FS
between settings (355 to 977 ppm FS at reltol 1e-3, 523 and 1,167 at reltol
1e-4), while on the decks' setting the ramp reading stayed within 8.1 ppm
FS of the reference's.
Cause: the comparator's 5 mV hysteresis band holds two solutions while VINT
falls through it, and on a long step Newton can settle on the tripped one,
so the trip comes up to one step before the comparator's own delay. The
trip-timing bench (benches/trip_timing.sp, twelve falls at 85 mV/us) shows
it on every setting tried, at one corner or another: 5 of 12 trips early at
the decks' setting at each corner, 2 of 12 at the reltol 1e-4 reference at
ss_cold (none at tt and ff_hot), 5 of 12 with the reference's tolerances and
a 20 ns step limit at ff_hot (none at tt and ss_cold). On the bench and on a copy of it run by hand, neither 1 nF probes
on ideal copies of the comparator's nodes, nor abstol, vntol or trtol, nor
a step limit down to 5 ns made the twelve delays agree at chgtol 1e-12. An
early trip inside a phase is made up by the next interval, but one that
ends a phase moves an OUT edge by its whole error. Fix: the main M3 figure
is read from the integrator ramp, whose boundaries do not depend on when the
trip came, and M3 from OUT's edges is printed beside it as
m3_out_error_ppm. The reference's own OUT reading at ss_cold, +2 % (277.8
against 6.9 ppm FS from the ramp) is the same effect. The comparator itself
is unchanged; how to make the simulated trip follow the circuit is open.
Short steps through the band help: breakpoints every 2.5 ns while VINT lies
near VTH brought the OUT reading within 7 ppm FS of the reference at tt, at
twice the CPU (athbridge performance, section 8).

3.12 Short comparator delays (the simulator's)
----------------------------------------------
The delay from Vint falling through VTH to the comparator's trip came out
bimodal in whole-circuit runs on a tight setting: about 128 ns on most
trips and about 78 ns on two or three a run at tt, one step limit apart.
The trip-timing bench drives the comparator alone with a clean ramp, with
no control line moving and nothing coupled into VTH or Vint, and shows the
same early trips, up to one step, on the decks' setting and at one corner
or another on each tighter one (section 3.11), while a converged run gives
one delay on all twelve trips to 0.1 ns (athbridge performance, section 8). So
the short delays are the simulator taking the other branch of the
hysteresis band, not coupling, kickback or the hysteresis branch of the
circuit, and nothing in the circuit was changed for them. The model keeps
the comparator's delay from its block bench as one figure, which cancels in
M3. The conversion post script now prints the delay's minimum, median and
maximum over every trip of a run. Its first version paired each trip only
with a crossing of VTH before it and left 22 of 117 trips of a tt
conversion unpaired: the comparator's offset and the early trips put some
trips up to 27 ns before the crossing. Each trip is now paired with the
nearest crossing from 1 us before it to 200 ns after it
(outdecode::nearest), a trip before its crossing reads as a negative delay,
and trips with no crossing in that window are counted.

3.13 A temporary breakpoint a rounding error away
-------------------------------------------------
The first fine-step source was an XSPICE square source with a corner every
0.5 ns. Its corners are temporary breakpoints, which ngspice hits by
cutting the step to the breakpoint's distance with no lower bound. A
reference run of the trip-timing bench with a 0.5 ns step limit stopped
with 'timestep too small' at the first trip, at reltol 1e-5, 2e-5 and
1e-4 and with chgtol 1e-14: where the limit equals the corner spacing, a
step lands a rounding error short of a corner, and the next step, cut to
that corner, falls below the minimum (5e-21 s at a 0.5 ns limit). The
spacing is now 0.35 ns, and the reference runs, whose 0.5 ns limit alone is
fine enough, turn the source off (fine_steps = 0). On the decks' setting
(50 ns limit) no run stopped this way in the trip records, the stand-in
runs or the soak.

3.14 Fine steps at 0.45 ns left the delay 1 ns short
----------------------------------------------------
With a corner every 0.45 ns through each trip the trip-timing bench's
spread fell to 0.1 to 0.5 ns, but its median lay 0.70, 0.87 and 1.04 ns
below the reltol 1e-5, 0.5 ns reference at tt, ss_cold and ff_hot. Opening
the window at 50 or 100 mV above VTH instead of 25 mV changed nothing, so
the error is made inside the window, not carried into it. At 0.35 ns the
medians lie 0.41 to 0.57 ns from the reference, and at 0.225 ns 0.15 to
0.23 ns, at half again the window's timepoints. The decks use 0.35 ns. A
common shift of every trip cancels in M3; the settings record shows what
is left on OUT.

3.15 Two Verilator libraries in one run
---------------------------------------
The first trip counter was a Verilog module in a second d_cosim instance
beside the sequencer's. The conversion deck then stopped with a
segmentation fault right after the operating point, while the trip-timing
bench, with the counter alone, ran. The counter is now built from XSPICE
gates and flip-flops (benches/trip_steps.sp). A ring of XSPICE gates was
tried as the breakpoint source too: its events did not force analog
timepoints, and the steps stayed at 50 ns.

3.16 A d_osc frequency of zero, and a stop on an unsaved vector
----------------------------------------------------------------
The clock's control array first ran from 0 to 8 MHz so that 0 V gave 4 MHz.
d_osc prints an 'Error' line for a frequency of zero in its array even
where it never gets there, and the run script takes any such line as a
stop, so three whole runs were thrown away after they had completed. The array is now 2 to 6 MHz
over -0.5 to 0.5 V. The run's end at its frame's last edge, a ``stop
when`` on the counter's output, was first ignored, because the deck saves
only the vectors that it names and that one was not among them, and five
runs went on to tstop.

3.17 The model's block cores at ss_cold
---------------------------------------
With the park switch in the drawn core, the model bench's block deck
(benches/model_blocks.sp) stopped at ss_cold in the two-core CI run of
commit c34d596: at the operating point after S1 opened and S2 closed,
dynamic and true gmin stepping and source stepping failed and the
transient op stopped with 'timestep too small'. tt and ff_hot ran. On a
copy of that deck a nodeset of the switch's inner nodes did not help, and
a higher iteration limit (itl1 1000) still fell back to the transient op;
rshunt 1e14 (100 TOhm from every node to ground) carried
every operating point without stepping, where 1e15 needed the transient
op again. The deck now sets rshunt 1e14. It adds about 5 fA at 0.5 V, which
reaches only the printed leakage figures, not the model's parameters. The
model bench then ran at all three corners (model_m3_error 2.9 to 3.9 ppm
FS). The model failing at one corner also made both circuit faults of the
model uncatchable in that run, since the row already failed without them.

3.18 A mismatch sample's offset outside the window
--------------------------------------------------
In the same CI run, mismatch sample 8 tripped with VINT 16 to 22 mV above
VTH, the comparator's offset in that draw. Its conversion decoded and read
17.0 ppm FS from OUT, but the post script's pairing of trips with VTH
crossings allowed a trip at most 200 ns before its crossing, so no trip
was paired and the script stopped. The fine-step window, then opening 25 mV
above VTH, also covered that sample's band only just. The window now opens
40 mV above VTH, and a trip is paired with the nearest crossing within 1 us
either side.


4.1 M3 error grew without the estimated load on X
-------------------------------------------------
The schematic carried an estimated 1.5 pF of wiring on X, and the stand-in
conversion gave 14.4 and 3.2 ppm FS at tt (-2 %, +2 %). A first drawing of
the core, which was not kept, put only 0.14 pF on X. Its extracted
conversion gave 203.4 and 149.2 ppm FS at tt and 447.5 ppm FS at -2 % at the
fast corner with VDDA at 3.0 V, within 55 ppm FS of the limit. The schematic
with the estimated loads taken out gave 500.3 and 372.3 ppm FS, and a run at
reltol 1e-4 moved the figure by 2 ppm FS, so the error is in the circuit and
not in the simulator. The share of S1's channel charge that stays on X when
S1 opens depends on the impedance that X sees, which differs from phase to
phase (the left plates sit on the cable in the signal phase and idle behind
15 kOhm in the offset phase), so it does not cancel. Two 1.25 pF cap_cmim
from X to VSS at the ends of the capacitor row now bring C_X to the planned
23 pF. On the schematic with no estimated loads the stand-in then gave 35.7
and 15.8 ppm FS at tt (``signoff sim signoff/athbridge.toml
standin_conversion --corner tt``, record ballast_sch).

4.2 VG strap too near Cint A's plate
------------------------------------
The Metal5 strap that joins the gap between the Cint halves to Cint B's
bottom plate (VG) stood 0.3 um from Cint A's bottom plate (VINT) over a run
of 69 um. Both are wider than 10 um, and the kit's rule M5.f asks 0.6 um
there. The kit's KLayout deck, run by its run_drc.py with the metal tables,
reported no error at that gap. The strap now starts 0.7 um from A's plate,
with the same 162 TopVia1 cuts.


5. Front-end model
==================

5.1 VG read before the packet had arrived
-----------------------------------------
The first model stepped Vint at the dump by what each plate had moved just
after sharing charge with its lower node, and read VG at S2 opening from
that Vint. On a divider tap, whose own capacitance is small, most of the
packet arrives later as the tap settles, so VG was read from a Vint that
lacked it, and the finite gain did not cancel between the phases. With hand
parameters at tt (A0 = 3000) the reduced conversion gave -138.5 ppm FS at
+2 %, and the error scaled with 1/A0 (-14.0 ppm FS at 30,000, -1367 at 300).
The dump now steps Vint by what the plates will have moved once their nodes
settle, and S2 opening solves the packet together with the Vint that it
gives. The same run then gave -1.5 ppm FS, and the full conversion -0.4.

5.2 Each Ci read three times
----------------------------
benches/model_blocks.sp first gave the second and third cores the same
switch lines and bridge sources as the first, so INP saw three capacitor
arrays and three dividers. Each Ci read 15.6 pF and a divider segment
0.76 kOhm. The other cores now have their switches parked on their own lines
and their bridge lines on a source of their own, and the bench reads 5.19
to 5.24 pF and 6.40 kOhm at tt.

5.3 Slew transient stopped at its first step
--------------------------------------------
The slew bench first held the integrator's DC point with the 1 TH inductor
of the integrator bench. At ff_hot its transient stopped with 'timestep too
small' at 0.1 ps, at node vcm. The DC point is now held by 10 GOhm, which
with Cint is 160 ms against the 3 us run, and the bench runs at all three
corners (7.03 V/us at ff_hot).

5.4 Circuit slips on the model
------------------------------
A planted circuit fault must move a figure of the model past its limit. The
slips below were tried on the model bench at tt (``signoff sim
signoff/athbridge.toml model --corner tt`` on a patched copy), against
15.2 ppm FS unpatched.

.. list-table::
   :header-rows: 1

   * - slip
     - block figure
     - model
   * - NMOS output cascode of the OTA biased from vbn
     - loop gain 45.1 dB
     - 17.3 ppm FS
   * - PMOS output cascode of the OTA biased from its mirror node
     - loop gain 55.0 dB
     - 2.3 ppm FS
   * - integrator compensation capacitor drawn 100 pF
     - unity gain 0.29 MHz
     - 0.5 ppm FS
   * - bottom resistor of the VCM string drawn 297 um
     - VCM 1.16 V, VTH 1.69 V; Vint near 3.4 V at the reference dump, back
       under the OTA's rail (3.30 V) before S2 opens
     - 0.6 ppm FS, conversion 63.5 ms
   * - Iint mirror drawn 6.7:1
     - Iint 1.95 uA
     - conversion stops
   * - Iint mirror drawn 4:1
     - Iint about 2.5 uA
     - conversion stops

That model was linear in the OTA: it turned finite gain and linear settling
into errors that scale with the packet, and these cancel in M3. A clip
during the transfer loses nothing while Vint is back under the rail when S2
opens. What does not cancel (slewing past the transfer window, a clip in
some phases only, intervals shorter than their sequence) needed a slip large
enough to end the conversion, and a bench that stops is a crash, not a
catch, to the faults check. The 4:1 mirror is kept as a planted fault and
listed as not caught.

The model now reads the OTA's static transfer VG(Vint) from the extracted
core (section 5.5), so a gain that changes over the swing reaches it. The
slips below were made in spice/ota.sp and layout/core.py alike, built with
``make layout`` and run on the model bench at the three corners.

.. list-table::
   :header-rows: 1

   * - slip
     - OTA gain over the output range at the corner of the worst figure
     - model, tt / ss_cold / ff_hot
   * - cascode-bias sink of the PMOS cascodes (xmnp) drawn 20 um in four
       fingers
     - 6,100 at 1.3 V falling to 1,700 at 1.9 V (ss_cold)
     - 71.8 / 96.6 / 34.5 ppm FS
   * - the same drawn 28 um, as the fold sinks
     - not recorded
     - 53.5 / 96.1 / 31.0 ppm FS
   * - feed of the NMOS cascode-bias diode (xmpc) drawn 30 um in three
       fingers
     - below 80 everywhere (tt)
     - 41,556 ppm FS at tt; no frame at ff_hot
   * - the same drawn 50 um in five fingers
     - the loop gain at 1.6 V falls below 0 dB
     - the bench stops (no unity-gain crossing)
   * - the same drawn 20 um in four fingers (planted)
     - 3,300 at 2.2 V, below 1,300 under 1.35 V (tt); at most 54 over the
       whole range (ff_hot)
     - 26.6 / 9.9 / 1,549.7 ppm FS

The last is the planted fault hot_cascode_bias: the conversion still
decodes at every corner, and model_m3_error goes from 3.7 to 1,549.7 ppm FS
at ff_hot. The stand-in conversion with the same slip at ff_hot, -2 %, on
the extracted core reads 1,461.3 ppm FS with no frame error, and the model's
reduced conversion beside it differs from it by 28.0 ppm FS, so the
transistors move with the model (``signoff sim signoff/athbridge.toml
standin_conversion --corner ff_hot --at imbalance=-0.02 -D
standin_with=-model`` on a patched copy).

5.4.1 The 4:1 mirror fault ran the model to its time limit
------------------------------------------------------------
With the new start, the Iint mirror drawn 4:1 keeps CMP high, so the
recovery never ends, OUT never rises and the model's conversion ran its
back-to-back dumps to its limit of 200 us an interval (204.8 ms) at every
corner: the faults group took 860 s in the two-core CI run of commit
c34d596, against 215 s before. The conversion testbench now also stops
when OUT has not risen for 25 us an interval, well above the longest phase.
The fault is still not caught, since the row gives no value (section 5.4).

5.5 The loop gain taken for the OTA's gain
------------------------------------------
The model put VG at S2 opening at VCM - (Vint - VTH)/A0 with A0 the loop
gain at 10 Hz with S2 closed, 68.3 dB at tt. That loop gain is the OTA's own
gain times the feedback factor Cint/(Cint + C_X + wiring), so the model's
finite-gain error was about twice the circuit's. It also came from the
schematic OTA with estimated wiring, not from the drawn core that the
whole-circuit runs simulate. Fix: benches/model_blocks.sp sweeps a third
copy of the extracted core with VINT servoed to VG at DC and writes the
static transfer VG(Vint) from 0.3 V above VSS to 0.3 V below VDDA. The model
interpolates it (the points within 50 mV of VG at VTH), so the gain is the
OTA's own, 74.3 dB at VTH at tt, and its change over the swing is in the
packet. The unity-gain frequency and the phase margin now come from the
extracted core opened at its gate (benches/core_loop.sp), as in the core's
own sign-off. The gate is found in the flat extracted netlist, so the model
bench no longer runs with ``signoff sim --schematic``, where the core is a
hierarchy of subcircuits; it stops with "no MOS gate on VG in core".

5.6 Three OTAs on one bias sink
-------------------------------
Each output of the bias block is one sink. benches/model_blocks.sp ran the
rail core's OTA on the same IB_OTA sink as the admittance core, so each had
half its current, and when the transfer core and two Iint mirrors were first
added the sinks were shared three ways, and the Iint of the mirror into a
held VG flowed into the VCM string, which moved VCM from 0.497 to 0.525 V.
Fix: each core that runs its own OTA or Iint has a bias block of its own,
and the held VG of the Iint mirror is a source to ground. The output rails
moved from 3.296 to 3.274 V at tt.

5.7 The model's 15.2 ppm FS at tt, +1.5 %
-----------------------------------------
The full conversion on the model read 15.2 ppm FS at tt, +1.5 %, and 1 ppm FS
or less at every other imbalance. Every signal interval there was the same
to 1 ps, 9,249.93 ns, or 37 clock periods less 0.07 ns, so the time from each
trip to the next clock edge, and with it Vint at S2 opening, stayed the
same through the phase instead of averaging over the clock period. The
model run again with an OTA of infinite gain read 0.000 ppm FS there, with
100 pF of cable removed 15.5, so the figure is the finite gain seen through
that beat, not the model's event timing or its 2 ns polling of the
comparator. It is the circuit's mechanism, since the transistors also open
S2 a fixed number of clocks after the trip; the model overstated it by its
loop gain (section 5.5). With the OTA's own transfer the same point reads
-1.0 ppm FS (its interval moved by 1.8 ns, out of the beat) and the worst of
the range is 3.8 ppm FS, at -2 %. A stand-in conversion at tt, +1.5 %, on the
decks' setting read 2.2 ppm FS, 2.8 ppm FS from the model's reduced
conversion beside it; a reduced phase of 32 intervals does not show the
beat of a full one (``signoff sim signoff/athbridge.toml standin_conversion
--corner tt --at imbalance=0.015 -D standin_with=-model``, commit ec1b20f).

5.8 Size of each mechanism
--------------------------
``make mechanisms`` runs the model bench at tt, ss_cold and ff_hot and then
tcl/mechanisms.tcl, which switches one mechanism off in every parameter file
of the run and runs the nine full conversions on the model again. The
sizes come from the model, and the block figures from the extracted core
and the comparator's schematic. The table gives the
largest change of M3 over the nine imbalances, in ppm FS, with the block
figure behind each mechanism.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 14 14

   * - mechanism switched off
     - block figure, tt / ss_cold / ff_hot
     - tt
     - ss_cold
     - ff_hot
   * - gain over the swing (the transfer replaced by its tangent at VTH)
     - OTA gain at VTH from the transfer, 74.3 / 74.8 / 73.5 dB
     - +3.53
     - +3.23
     - +3.30
   * - finite gain, the swing included (a flat transfer)
     - the same
     - +3.44
     - +3.33
     - +3.39
   * - slewing
     - slew of an 11 pC packet, 6.46 / 5.80 / 7.03 V/us
     - 0.00
     - 0.00
     - 0.00
   * - linear settling
     - loop unity gain with S2 closed, 14.9 / 14.5 / 14.4 MHz
     - 0.00
     - 0.00
     - 0.00
   * - output clip
     - upper output rail, 3.27 / 2.99 / 3.55 V
     - 0.00
     - 0.00
     - 0.00
   * - settling of the bridge lines through the cable
     - 100 pF of cable on each line of the fixture
     - -0.39
     - -0.55
     - +0.28
   * - settling of the divider taps and buses
     - bus capacitance and gate resistance from the extracted core
     - -0.08
     - -0.01
     - -0.01
   * - comparator delay, release and hysteresis
     - delay 26.7 / 29.6 / 22.0 ns, hysteresis 4.76 / 4.57 / 4.63 mV
     - -0.66
     - -0.71
     - +1.98

Switching the transfer off removes both its constant slope and its change
over the swing, and the two rows show that the slope alone does almost
nothing: what the OTA's gain leaves in M3 is its change over the swing.
Slewing and linear settling end well inside the 2 us transfer window at
every corner, and Vint stays under the upper rail when S2 opens, so the
three read zero. The records are build/records/mechanisms/CORNER from
``make mechanisms`` on commit 8cc98c7, where the model bench itself read
3.8, 3.8 and 3.7 ppm FS.

The gain over the swing is the only mechanism above 1 ppm FS, and it is in
the model. Three more were sized from block figures of the same runs
(benches/model_blocks.sp on the extracted core) and are left out of the
model because they stay far below 10 ppm FS:

* Iint against VG. The mirror's output conductance is 0.026, 0.001 and
  0.013 nS at tt, ss_cold and ff_hot. During a
  transfer VG leaves VCM by at most the packet over C_X + Cint, about 0.3 V,
  for about 120 ns, so Iint changes the packet by under 1e-18 C, against
  2e-16 C for 0.1 ppm FS.
* Leakage onto VG and X. At ff_hot (105 C) the held VG carries 73 pA of
  junction and gate current with S2 open, and X adds 50 pA while S2 is
  closed; at tt they are 0.10 and 0.06 pA. The current on VG flows over the
  whole interval and acts as part of Iint, which the model bench measures
  with it, and the one on X flows for the fixed 2 us of the transfer, the
  same in every interval, so both cancel in M3. Only their change with the
  voltages, which differ between phases by tens of uV, remains.
* The channel charge of S1 and S2 as VG differs between phases. VG at S2
  opening differs between the reference and offset phases by the swing
  difference over the OTA's gain, about 0.13 V / 5,200 = 25 uV. S2 (4/0.45
  um) holds a few fF of channel, so the difference is under 1e-19 C.

The stand-in conversion bench prints the model beside the transistors at
tt, ss_cold and ff_hot, both ends (row standin_model_corners, at most 50 ppm
FS), and that difference bounds everything the model leaves out, the share
of S1's channel charge of section 4.1 included.

6. Start-up
===========

6.1 Vint below VSS after a start from the low rail
--------------------------------------------------
With RST_N held low for 20 us and EN high, the switches stayed parked and
Iint ran Vint down to its low rail, after which it charged VG, which stood
at 0.94 V at the first S2 closing in the CI run on commit 0e9000e, at tt.
That closing shared X, at VSS, with VG, and the step reached Vint through
Cint before the OTA could answer: Vint fell to -0.35 V, forward-biasing
the n+ junctions of the OTA's output, and to -0.87 V from the operating
point. A T-switch across Cint now holds VG = VINT = VCM while parked, and
PARK falls only with the first S2 closing after the wait. Hand-run decks
of the extracted core showed why that timing matters: released 1 us
before the first closing, VINT's lowest point was 0.15 to 0.19 V over the
three corners, with 3 us 0.03 V, and with 16 us, when Iint has run VINT
down and VG up to 1.1 to 1.5 V, -0.36 to -0.48 V. On the stand-in at tt
the lowest VINT of a start by RST_N is now 0.211 V and of a start by EN
0.117 V.

