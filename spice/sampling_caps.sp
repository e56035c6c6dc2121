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

* bottom plates to substrate, estimated
* Metal5 about 5 um over substrate: 7 aF/um2 on 1665 um2
cb1   L1  VSS 12f
cb2   L2  VSS 12f
cb3   L3  VSS 12f
cb4   L4  VSS 12f
cbx   X   VSS 48f
.ends sampling_caps
