Whole channel calibrating from enable

.include supplies.inc

* every node starts at zero with en low, and en rises at 50 ns with the clock running
* template pulses every 50 ns, RF quiet
.param en_rise=1 en_time=50n clocked=1
.include template.inc
Rrf rf 0 50

Xchannel rf tmpl ref out clk en done code0 code1 code2 code3 code4 code5 vcc vddd 0 channel
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Cdone done 0 10f
.include ../spice/channel.spice
.include ../build/sar/sar.spice

.option method=gear reltol=1e-4
.control
save v(vddd) v(out) v(ref) v(done) v(en) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xchannel.half) v(xchannel.cmp)
tran 0.5n 2.4u 0 5n uic
wrdata calib.txt v(out) v(ref) v(done) v(en) v(clk) v(xchannel.half) v(xchannel.cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* time from en to done
let half_rail = 0.5*v(vddd)[length(v(vddd))-1]
meas tran en_rise when v(en)=$&half_rail rise=1
meas tran done_rise when v(done)=$&half_rail rise=1
let cal_time_us = (done_rise - en_rise)*1e6
echo "cal_time_us = $&cal_time_us"

* out - ref at each decision: the falling clock edge half a period before each trial ends
* Each trial gets its own measure names, because ngspice keeps a failed measure's old value.
let last_edge = 12.5e-9 + 50e-9*floor((done_rise - 12.5e-9)/50e-9)
set edge = "$&last_edge"
foreach trial 1 2 3 4 5 6
  let decision = $edge - (6 - $trial)*200e-9 - 25e-9
  meas tran level_$trial find v(out) at=$&decision
  meas tran reference_$trial find v(ref) at=$&decision
  let error_mv = (level_$trial - reference_$trial)*1e3
  echo "error_mv_$trial = $&error_mv"
end

* held offset, averaged over whole template periods once the half-LSB step has settled
let offset = v(out) - v(ref)
meas tran held avg offset from=2.2u to=2.4u
let offset_mv = abs(held)*1e3
let code_final = (v(code0)[length(v(code0))-1] gt half_rail) + 2*(v(code1)[length(v(code1))-1] gt half_rail) + 4*(v(code2)[length(v(code2))-1] gt half_rail) + 8*(v(code3)[length(v(code3))-1] gt half_rail) + 16*(v(code4)[length(v(code4))-1] gt half_rail) + 32*(v(code5)[length(v(code5))-1] gt half_rail)
echo "code_final = $&code_final"
echo "offset_mv = $&offset_mv"
.endc
.end
