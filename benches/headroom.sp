Peak collector-emitter voltage of every HBT

.include fixture.inc
.include pulses.inc

* template pulses every 50 ns at -5 dBm and echoes at -15 dBm (56 mV peak), coincident
Btmpl tmpl_source 0 V = 0.3557*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = 0.1125*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rrf rf_source rf 50

.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.xcore.qa1) v(xchannel.xcore.qa2) v(xchannel.xcore.qb1) v(xchannel.xcore.qb2)
+ v(xchannel.xcore.collp) v(xchannel.xcore.colln) v(xchannel.xcore.emitp) v(xchannel.xcore.emitn) v(xchannel.rfp) v(xchannel.rfn)
+ v(xchannel.lop) v(xchannel.lon) v(xchannel.xbias.core_collector) v(xchannel.xbias.core_emitter) v(xchannel.xbias.core_base)
+ v(xchannel.xbias.stack) v(xchannel.xbias.vbe_collector) v(xchannel.vbrf) v(xchannel.xbias.pair_emitter_ref)
tran 5p 110n 0 20p

* quad, four devices of sixteen units
let quad_a1 = v(xchannel.outn) - v(xchannel.xcore.qa1)
let quad_a2 = v(xchannel.outp) - v(xchannel.xcore.qa2)
let quad_b1 = v(xchannel.outp) - v(xchannel.xcore.qb1)
let quad_b2 = v(xchannel.outn) - v(xchannel.xcore.qb2)
meas tran quad_a1_max max quad_a1
meas tran quad_a2_max max quad_a2
meas tran quad_b1_max max quad_b1
meas tran quad_b2_max max quad_b2

* RF pair
let pair_p = v(xchannel.xcore.collp) - v(xchannel.xcore.emitp)
let pair_n = v(xchannel.xcore.colln) - v(xchannel.xcore.emitn)
meas tran pair_p_max max pair_p
meas tran pair_n_max max pair_n

* bias HBTs: the eight-unit core device, the diodes and the Vbe cell
let bias_q1 = v(xchannel.xbias.core_collector) - v(xchannel.xbias.core_emitter)
let bias_q2 = v(xchannel.xbias.core_base)
let bias_qs = v(xchannel.xbias.stack)
let bias_qv = v(xchannel.xbias.vbe_collector)
let bias_qb = v(xchannel.vbrf) - v(xchannel.xbias.pair_emitter_ref)
meas tran bias_q1_max max bias_q1
meas tran bias_q2_max max bias_q2
meas tran bias_qs_max max bias_qs
meas tran bias_qv_max max bias_qv
meas tran bias_qb_max max bias_qb

* collector-base margin of the signal path, for the record
let cb_quad_a1 = v(xchannel.outn) - v(xchannel.lop)
let cb_quad_a2 = v(xchannel.outp) - v(xchannel.lon)
let cb_quad_b1 = v(xchannel.outp) - v(xchannel.lop)
let cb_quad_b2 = v(xchannel.outn) - v(xchannel.lon)
let cb_pair_p = v(xchannel.xcore.collp) - v(xchannel.rfp)
let cb_pair_n = v(xchannel.xcore.colln) - v(xchannel.rfn)
meas tran cb_quad_a1_min min cb_quad_a1
meas tran cb_quad_a2_min min cb_quad_a2
meas tran cb_quad_b1_min min cb_quad_b1
meas tran cb_quad_b2_min min cb_quad_b2
meas tran cb_pair_p_min min cb_pair_p
meas tran cb_pair_n_min min cb_pair_n

* largest of all, by pairs
let vce_quad_v = (quad_a1_max + quad_a2_max + abs(quad_a1_max - quad_a2_max))/2
let other_quad = (quad_b1_max + quad_b2_max + abs(quad_b1_max - quad_b2_max))/2
let vce_quad_v = (vce_quad_v + other_quad + abs(vce_quad_v - other_quad))/2
let vce_pair_v = (pair_p_max + pair_n_max + abs(pair_p_max - pair_n_max))/2
let vce_bias_v = (bias_q1_max + bias_q2_max + abs(bias_q1_max - bias_q2_max))/2
let vce_bias_v = (vce_bias_v + bias_qs_max + abs(vce_bias_v - bias_qs_max))/2
let vce_bias_v = (vce_bias_v + bias_qv_max + abs(vce_bias_v - bias_qv_max))/2
let vce_bias_v = (vce_bias_v + bias_qb_max + abs(vce_bias_v - bias_qb_max))/2
let vce_max_v = (vce_quad_v + vce_pair_v + abs(vce_quad_v - vce_pair_v))/2
let vce_max_v = (vce_max_v + vce_bias_v + abs(vce_max_v - vce_bias_v))/2
let quad_cb = (cb_quad_a1_min + cb_quad_a2_min - abs(cb_quad_a1_min - cb_quad_a2_min))/2
let quad_cb = (quad_cb + cb_quad_b1_min - abs(quad_cb - cb_quad_b1_min))/2
let quad_cb = (quad_cb + cb_quad_b2_min - abs(quad_cb - cb_quad_b2_min))/2
let pair_cb = (cb_pair_p_min + cb_pair_n_min - abs(cb_pair_p_min - cb_pair_n_min))/2
let vcb_min_v = (quad_cb + pair_cb - abs(quad_cb - pair_cb))/2
echo "vce_quad_v = $&vce_quad_v"
echo "vce_pair_v = $&vce_pair_v"
echo "vce_bias_v = $&vce_bias_v"
echo "vcb_min_v = $&vcb_min_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
