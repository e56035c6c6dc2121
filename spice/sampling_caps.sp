* ---------------------------------------------------------------------------
* sampling_caps.sp  four anti-parallel cmim sampling capacitors
* ---------------------------------------------------------------------------
.subckt sampling_caps L1 L2 L3 L4 X VSS

* Ci = 2 x 2.5 pF, 40.8 um square at 1.5 fF/um2
* Each pair is wired top to bottom both ways to cancel the odd-order
* voltage coefficient. The kit model is linear, so simulation cannot show it.
xc1a  L1  X   cap_cmim w=40.8u l=40.8u
xc1b  X   L1  cap_cmim w=40.8u l=40.8u
xc2a  L2  X   cap_cmim w=40.8u l=40.8u
xc2b  X   L2  cap_cmim w=40.8u l=40.8u
xc3a  L3  X   cap_cmim w=40.8u l=40.8u
xc3b  X   L3  cap_cmim w=40.8u l=40.8u
xc4a  L4  X   cap_cmim w=40.8u l=40.8u
xc4b  X   L4  cap_cmim w=40.8u l=40.8u

* ballast from X to VSS, two halves at the ends of the array
* It brings C_X to the planned 23 pF. With X's wiring alone (about 0.2 pF) the
* share of S1's channel charge left on X differs from phase to phase.
xcxa  X   VSS cap_cmim w=28.9u l=28.9u                    ; 1.25 pF
xcxb  X   VSS cap_cmim w=28.9u l=28.9u                    ; 1.25 pF
.ends sampling_caps
