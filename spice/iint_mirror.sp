* ---------------------------------------------------------------------------
* iint_mirror.sp  cascoded PMOS integrating current source
* ---------------------------------------------------------------------------
.subckt iint_mirror IB IOUT VDDA VSS

* stacked diodes, 10 uA from the bias sink
xpd   PGATE  PGATE  VDDA VDDA sg13_hv_pmos w=8u  l=4u
xpdc  IB     IB     PGATE VDDA sg13_hv_pmos w=8u  l=1u

* output, 8:1 for about 1.25 uA
* cascode keeps Iint flat while VG moves during the dump
xpo   PMID   PGATE  VDDA VDDA sg13_hv_pmos w=1u  l=4u
xpoc  IOUT   IB     PMID VDDA sg13_hv_pmos w=1u  l=1u
.ends iint_mirror
