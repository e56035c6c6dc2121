* ---------------------------------------------------------------------------
* comparator.sp  two-stage comparator with VDDD down-shifter
* ---------------------------------------------------------------------------

.subckt comparator VINT VTH CMP IB VDDA VDDD VSS

* bias mirror
xmb  IB    IB    VDDA  VDDA  sg13_hv_pmos  w=4u    l=2u    ng=2   $ takes the 10 uA sunk from IB, IB near 2 V
xmt  TAIL  IB    VDDA  VDDA  sg13_hv_pmos  w=4u    l=2u    ng=2   $ 10 uA tail
xml  O2    IB    VDDA  VDDA  sg13_hv_pmos  w=2u    l=2u    ng=1   $ 5 uA, half the tail for no systematic offset
xmh  H     IB    VDDA  VDDA  sg13_hv_pmos  w=0.5u  l=16u   ng=1   $ about 0.16 uA, 5 mV of hysteresis

* input pair and mirror load
xm1  N1    VINT  TAIL  TAIL  sg13_hv_pmos  w=4u    l=1u    ng=1   $ gate area sets about 50 fF at VINT
xm2  N2    VTH   TAIL  TAIL  sg13_hv_pmos  w=4u    l=1u    ng=1   $ matches xm1
xm3  N2    N2    VSS   VSS   sg13_hv_nmos  w=2u    l=1u    ng=1   $ short L keeps N1 fast
xm4  N1    N2    VSS   VSS   sg13_hv_nmos  w=2u    l=1u    ng=1   $ matches xm3

* hysteresis switch
* xms adds the xmh current to N1 while CMP is high, so VINT must rise about
* 5 mV above VTH to release. It is open during the falling ramp.
xms  N1    O2    H     VDDA  sg13_hv_pmos  w=1u    l=0.5u  ng=1   $ small, carries 0.16 uA

* second stage
xm5  O2    N1    VSS   VSS   sg13_hv_nmos  w=2u    l=1u    ng=1   $ copies xm3, 5 uA at balance

* down-shifter on VDDD
xmn  CMP   O2    VSS   VSS   sg13_hv_nmos  w=1u    l=0.5u  ng=1   $ one buffer input to drive
xmp  CMP   O2    VDDD  VDDD  sg13_hv_pmos  w=4u    l=0.5u  ng=1   $ wide for VDDD 1.08 V at -40 C

.ends comparator
