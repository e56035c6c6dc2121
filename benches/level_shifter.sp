level shifter delay, swing and rail excursions
* ---------------------------------------------------------------------------
* level_shifter.sp  shifter delay, swing and rail excursions
* ---------------------------------------------------------------------------
* Three shifters share the input, each behind its own kit buffer and wire,
* with the heaviest and the two lightest loads of the top level. The rail
* figures are the extremes over all three.

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* one rising and one falling input edge
vin   drive 0 pulse(0 {vddd} 100n 2n 2n 400n 1u)

* heavy: eight TG gates and wire
xbufh inh drive vddd 0 sg13g2_buf_1
cinh  inh  0 20f
xdut  inh out outb vdda vddd 0 level_shifter
cout  out  0 45f
coutb outb 0 45f
* TG source and drain at mid-rail, body at VDDA
vbus  bus 0 {vdd/2}
xgo1  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo2  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo3  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo4  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo5  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo6  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo7  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgo8  bus out  bus vdda sg13_hv_pmos w=4u l=0.4u
xgb1  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb2  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb3  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb4  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb5  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb6  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb7  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u
xgb8  bus outb bus vdda sg13_hv_pmos w=4u l=0.4u

* nol: the non-overlap driver's inputs and wire, wired as xnos in top.sp
xbufn inn drive vddd 0 sg13g2_buf_1
cinn  inn  0 20f
xnol  inn outn outbn vdda vddd 0 level_shifter
xno   outbn outn ga gab gb gbb vdda 0 nonoverlap
coutn  outn  0 45f
coutbn outbn 0 45f

* wire: wire alone
xbufw inw drive vddd 0 sg13g2_buf_1
cinw  inw  0 20f
xwire inw outw outbw vdda vddd 0 level_shifter
coutw  outw  0 45f
coutbw outbw 0 45f

.options method=gear
.control
save v(vdda) v(vddd) v(inh) v(inn) v(inw) v(out) v(outb) v(outn) v(outbn)
+ v(outw) v(outbw) v(xdut.inb) v(xnol.inb) v(xwire.inb)
tran 0.05n 1.2u
let va = v(vdda)[0]
let vd = v(vddd)[0]
let ha = va/2
let hd = vd/2

* delays at the heavy load, IN to OUT
meas tran t_rise trig v(inh) val=$&hd rise=1 targ v(out) val=$&ha rise=1
meas tran t_fall trig v(inh) val=$&hd fall=1 targ v(out) val=$&ha fall=1
meas tran out_high  max v(out)  from=300n to=500n
meas tran out_low   min v(out)  from=800n to=1u
meas tran outb_high max v(outb) from=800n to=1u
meas tran outb_low  min v(outb) from=300n to=500n
let rise = t_rise*1e9
let fall = t_fall*1e9
let swing_ok = (out_high gt 0.95*va) and (out_low lt 0.05*va) and (outb_high gt 0.95*va) and (outb_low lt 0.05*va)

* extremes over both transitions, after the start-up
let skip = 100*(time lt 50e-9)
let out_min  = vecmin(v(out) + skip)
let out_max  = vecmax(v(out) - skip)
let outb_min = vecmin(v(outb) + skip)
let outb_max = vecmax(v(outb) - skip)
let in_min   = vecmin(v(inh) + skip)
let in_max   = vecmax(v(inh) - skip)
let inb_min  = vecmin(v(xdut.inb) + skip)
let inb_max  = vecmax(v(xdut.inb) - skip)
foreach n outn outw
  let m = vecmin(v($n) + skip)
  let out_min = out_min*(out_min le m) + m*(m lt out_min)
  let m = vecmax(v($n) - skip)
  let out_max = out_max*(out_max ge m) + m*(m gt out_max)
end
foreach n outbn outbw
  let m = vecmin(v($n) + skip)
  let outb_min = outb_min*(outb_min le m) + m*(m lt outb_min)
  let m = vecmax(v($n) - skip)
  let outb_max = outb_max*(outb_max ge m) + m*(m gt outb_max)
end
* the low-voltage nodes: IN (kit buffer output) and INB (the shifter's inverter)
foreach n inn inw
  let m = vecmin(v($n) + skip)
  let in_min = in_min*(in_min le m) + m*(m lt in_min)
  let m = vecmax(v($n) - skip)
  let in_max = in_max*(in_max ge m) + m*(m gt in_max)
end
foreach n xnol.inb xwire.inb
  let m = vecmin(v($n) + skip)
  let inb_min = inb_min*(inb_min le m) + m*(m lt inb_min)
  let m = vecmax(v($n) - skip)
  let inb_max = inb_max*(inb_max ge m) + m*(m gt inb_max)
end
* furthest that OUT or OUTB goes below VSS or above VDDA, in mV
let lo = out_min*(out_min le outb_min) + outb_min*(outb_min lt out_min)
let hi = out_max*(out_max ge outb_max) + outb_max*(outb_max gt out_max)
let below = -lo
let above = hi - va
let excursion = 1000*(below*(below ge above) + above*(above gt below))

echo "delay_rise_ns = $&rise"
echo "delay_fall_ns = $&fall"
echo "swing_ok = $&swing_ok"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "outb_min_v = $&outb_min"
echo "outb_max_v = $&outb_max"
echo "rail_excursion_mv = $&excursion"
echo "in_min_v = $&in_min"
echo "in_max_v = $&in_max"
echo "inb_min_v = $&inb_min"
echo "inb_max_v = $&inb_max"

* CPU, timepoints and iterations for the CPU table
rusage all
.endc
.end
