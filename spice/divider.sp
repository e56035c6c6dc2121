* ---------------------------------------------------------------------------
* divider.sp  eight-segment rppd reference string
* ---------------------------------------------------------------------------
.subckt divider VDDA T2 T3 T4 T5 T6 T7 T8 VSS

* segments, 6 kOhm each
* 48 kOhm in all draws 69 uA at 3.3 V, and a middle tap sees 12 kOhm
xr1  VDDA T2   VSS rppd w=1u l=23u
xr2  T2   T3   VSS rppd w=1u l=23u
xr3  T3   T4   VSS rppd w=1u l=23u
xr4  T4   T5   VSS rppd w=1u l=23u
xr5  T5   T6   VSS rppd w=1u l=23u
xr6  T6   T7   VSS rppd w=1u l=23u
xr7  T7   T8   VSS rppd w=1u l=23u
xr8  T8   VSS  VSS rppd w=1u l=23u
.ends divider
