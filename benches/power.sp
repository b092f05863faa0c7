Power in operation

.include fixture.inc
.include pulses.inc

* template pulses every 50 ns at -5 dBm, echoes of 20 mV peak, comparator clocked
.param clocked=1
Btmpl tmpl_source 0 V = 0.3557*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = 0.04*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rrf rf_source rf 50

.option method=gear reltol=1e-4
.control
save i(Vvcc) i(Vvddd) v(vcc) v(vddd)
tran 10p 250n 0 20p
let supply = -(i(Vvcc)*v(vcc) + i(Vvddd)*v(vddd))
meas tran power_w avg supply from=50n to=250n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
