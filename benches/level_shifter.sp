level shifter delay and swing
* ---------------------------------------------------------------------------
* level_shifter.sp  delay and swing of one 1.2 V to 3.3 V line
* ---------------------------------------------------------------------------

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* drive through the kit buffer, as in the top level
vin   drive 0 pulse(0 {vddd} 100n 2n 2n 400n 1u)
xbuf  in drive vddd 0 sg13g2_buf_1
xdut  in out outb vdda vddd 0 level_shifter

* load, estimated: eight TG gates and 100 um of wire
cout  out  0 60f
coutb outb 0 60f

.options method=gear
.control
tran 0.2n 1.2u
let va = v(vdda)[0]
let vd = v(vddd)[0]
let ha = va/2
let hd = vd/2
meas tran t_rise trig v(in) val=$&hd rise=1 targ v(out) val=$&ha rise=1
meas tran t_fall trig v(in) val=$&hd fall=1 targ v(out) val=$&ha fall=1
meas tran out_high max v(out) from=300n to=500n
meas tran out_low  min v(out) from=800n to=1u
let rise = t_rise*1e9
let fall = t_fall*1e9
let swing_ok = (out_high gt 0.95*va) and (out_low lt 0.05*va)
echo "delay_rise_ns = $&rise"
echo "delay_fall_ns = $&fall"
echo "swing_ok = $&swing_ok"
.endc
.end
