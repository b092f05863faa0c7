Peak collector-emitter voltage of every HBT, off, at both en edges and in operation

.include fixture.inc
.include pulses.inc

* en driven through 10 ohm from its own source, which overrides the fixture's source held low
* The first run starts settled with en high, drops en at 0.2 us and raises it again at 6 us. The
* second starts settled with en high and runs the pulses.
.param en_rise=1 en_time=1 edges=1 fall_time=0.2u rise_time=6u
Vdrive en_drive 0 pulse({vddd} {vddd*(1-edges)} {fall_time} 2n 2n {rise_time-fall_time} 1)
Rdrive en_drive en 10

* template pulses every 50 ns at -5 dBm and echoes at -15 dBm (56 mV peak), coincident, second run only
Btmpl tmpl_source 0 V = (1-edges)*0.3557*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = (1-edges)*0.1125*fifth((time - 50n*floor(time/50n) - 5n)/51p)
Rrf rf_source rf 50

.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.xcore.qa1) v(xchannel.xcore.qa2) v(xchannel.xcore.qb1) v(xchannel.xcore.qb2)
+ v(xchannel.xcore.collp) v(xchannel.xcore.colln) v(xchannel.xcore.emitp) v(xchannel.xcore.emitn) v(xchannel.rfp) v(xchannel.rfn)
+ v(xchannel.lop) v(xchannel.lon) v(xchannel.xbias.core_collector) v(xchannel.xbias.core_emitter) v(xchannel.xbias.core_base)
+ v(xchannel.xbias.stack) v(xchannel.xbias.vbe_collector) v(xchannel.vbrf) v(xchannel.vblo) v(xchannel.xbias.pair_emitter_ref)
+ v(xchannel.xbias.vg_c1) v(xchannel.xbias.vg_c8) v(xchannel.xbias.vg_emitter) v(xchannel.xbias.vg_e8) v(xchannel.xbias.vg_tap)
+ v(xchannel.xcore.tail) i(Vvcc) i(Vref)

* hold the idle clock's source flat, so that its edges set no time steps
alter @Vclk[pulse] = [ 0 0 12.5n 0.5n 0.5n 24.5n 1 ]

* run the edges, off for 5.8 us
* A 10 ns step limit: with 50 ns, fast at 85 C stopped on "timestep too small" at the rising edge.
tran 1n 8u 0 10n
if time[length(time)-1] lt 7.99e-6
  echo "headroom: the edges run stopped early"
  quit 1
end
let vce_all = max(max(max(v(xchannel.outn) - v(xchannel.xcore.qa1), v(xchannel.outp) - v(xchannel.xcore.qa2)), max(v(xchannel.outp) - v(xchannel.xcore.qb1), v(xchannel.outn) - v(xchannel.xcore.qb2))), max(v(xchannel.xcore.collp) - v(xchannel.xcore.emitp), v(xchannel.xcore.colln) - v(xchannel.xcore.emitn)))
let vce_all = max(vce_all, max(max(v(xchannel.xbias.core_collector) - v(xchannel.xbias.core_emitter), v(xchannel.xbias.core_base)), max(v(xchannel.xbias.stack), v(xchannel.xbias.vbe_collector))))
let vce_all = max(vce_all, max(v(xchannel.vbrf) - v(xchannel.xbias.pair_emitter_ref), max(v(xchannel.xbias.vg_c1) - v(xchannel.xbias.vg_emitter), v(xchannel.xbias.vg_c8) - v(xchannel.xbias.vg_e8))))
let eb_all = max(max(max(v(xchannel.xcore.qa1) - v(xchannel.lop), v(xchannel.xcore.qa2) - v(xchannel.lon)), max(v(xchannel.xcore.qb1) - v(xchannel.lop), v(xchannel.xcore.qb2) - v(xchannel.lon))), max(v(xchannel.xcore.emitp) - v(xchannel.rfp), v(xchannel.xcore.emitn) - v(xchannel.rfn)))
let eb_all = max(eb_all, max(v(xchannel.xbias.pair_emitter_ref) - v(xchannel.vbrf), v(xchannel.xbias.vg_emitter) - v(xchannel.xbias.vg_tap)))
let cb_rest = min(min(v(xchannel.outn) - v(xchannel.lop), v(xchannel.outp) - v(xchannel.lon)), min(v(xchannel.xcore.collp) - v(xchannel.rfp), v(xchannel.xcore.colln) - v(xchannel.rfn)))
* the core is extracted, so the tail's current is read as its drop across the two Re, which carry
* all of it once the Ce have charged
let tail_current = v(xchannel.xcore.emitp) + v(xchannel.xcore.emitn) - 2*v(xchannel.xcore.tail)
meas tran on_rest max vce_all from=0 to=0.2u
meas tran fall_edge max vce_all from=0.2u to=3u
meas tran off_state max vce_all from=3u to=6u
meas tran rise_edge max vce_all from=6u to=8u
meas tran edges_reverse max eb_all from=0 to=8u
meas tran vcb_rest_min_v min cb_rest from=0 to=0.2u
meas tran tail_peak max tail_current from=6u to=8u
meas tran tail_settled find tail_current at=7.95u
meas tran vcc_current find i(Vvcc) at=5.95u
meas tran ref_current find i(Vref) at=5.95u

* check that the off state has settled: drift of the HBT nodes over its last 2 us
meas tran collp_early find v(xchannel.xcore.collp) at=4u
meas tran collp_late find v(xchannel.xcore.collp) at=6u
meas tran tail_early find v(xchannel.xcore.tail) at=4u
meas tran tail_late find v(xchannel.xcore.tail) at=6u
meas tran vbrf_early find v(xchannel.vbrf) at=4u
meas tran vbrf_late find v(xchannel.vbrf) at=6u
let off_drift_mv = 1e3*max(max(abs(collp_late - collp_early), abs(tail_late - tail_early)), abs(vbrf_late - vbrf_early))
let vce_max_edges_v = max(fall_edge, rise_edge)
let vce_max_off_v = off_state
let tail_overshoot = tail_peak/tail_settled
let vcc_off_ma = -1e3*vcc_current
let ref_sink_off_ma = 1e3*ref_current
echo "vce_max_off_v = $&vce_max_off_v"
echo "vce_max_edges_v = $&vce_max_edges_v"
echo "off_drift_mv = $&off_drift_mv"
echo "tail_overshoot = $&tail_overshoot"
echo "vcc_off_ma = $&vcc_off_ma"
echo "ref_sink_off_ma = $&ref_sink_off_ma"
set off_max = "$&vce_max_off_v"
set edges_max = "$&vce_max_edges_v"
set rest_max = "$&on_rest"
set reverse_max = "$&edges_reverse"

* run the pulses, en high
alterparam edges=0
reset
tran 5p 110n 0 20p
if time[length(time)-1] lt 109.9e-9
  echo "headroom: the pulses run stopped early"
  quit 1
end
let vce_all = max(max(max(v(xchannel.outn) - v(xchannel.xcore.qa1), v(xchannel.outp) - v(xchannel.xcore.qa2)), max(v(xchannel.outp) - v(xchannel.xcore.qb1), v(xchannel.outn) - v(xchannel.xcore.qb2))), max(v(xchannel.xcore.collp) - v(xchannel.xcore.emitp), v(xchannel.xcore.colln) - v(xchannel.xcore.emitn)))
let vce_quad = max(max(v(xchannel.outn) - v(xchannel.xcore.qa1), v(xchannel.outp) - v(xchannel.xcore.qa2)), max(v(xchannel.outp) - v(xchannel.xcore.qb1), v(xchannel.outn) - v(xchannel.xcore.qb2)))
let vce_pair = max(v(xchannel.xcore.collp) - v(xchannel.xcore.emitp), v(xchannel.xcore.colln) - v(xchannel.xcore.emitn))
let vce_bias = max(max(max(v(xchannel.xbias.core_collector) - v(xchannel.xbias.core_emitter), v(xchannel.xbias.core_base)), max(v(xchannel.xbias.stack), v(xchannel.xbias.vbe_collector))), max(v(xchannel.vbrf) - v(xchannel.xbias.pair_emitter_ref), max(v(xchannel.xbias.vg_c1) - v(xchannel.xbias.vg_emitter), v(xchannel.xbias.vg_c8) - v(xchannel.xbias.vg_e8))))
let eb_all = max(max(max(v(xchannel.xcore.qa1) - v(xchannel.lop), v(xchannel.xcore.qa2) - v(xchannel.lon)), max(v(xchannel.xcore.qb1) - v(xchannel.lop), v(xchannel.xcore.qb2) - v(xchannel.lon))), max(v(xchannel.xcore.emitp) - v(xchannel.rfp), v(xchannel.xcore.emitn) - v(xchannel.rfn)))
let cb_all = min(min(v(xchannel.outn) - v(xchannel.lop), v(xchannel.outp) - v(xchannel.lon)), min(min(v(xchannel.outp) - v(xchannel.lop), v(xchannel.outn) - v(xchannel.lon)), min(v(xchannel.xcore.collp) - v(xchannel.rfp), v(xchannel.xcore.colln) - v(xchannel.rfn))))
meas tran quad_peak max vce_quad
meas tran pair_peak max vce_pair
meas tran bias_peak max vce_bias
meas tran pulses_reverse max eb_all
meas tran cb_lowest min cb_all
let vcb_min_v = cb_lowest
let vce_quad_v = quad_peak
let vce_pair_v = pair_peak
let vce_bias_v = bias_peak
let vce_max_on_v = max(max(quad_peak, pair_peak), max(bias_peak, $rest_max))
let vce_max_v = max(vce_max_on_v, max($off_max, $edges_max))
let vbe_reverse_max_v = max(pulses_reverse, $reverse_max)
echo "vce_quad_v = $&vce_quad_v"
echo "vce_pair_v = $&vce_pair_v"
echo "vce_bias_v = $&vce_bias_v"
echo "vce_max_on_v = $&vce_max_on_v"
echo "vbe_reverse_max_v = $&vbe_reverse_max_v"
echo "vcb_min_v = $&vcb_min_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
