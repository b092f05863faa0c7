Bias start-up from an all-zero state

.include fixture.inc

* every node starts at zero and en rises at 100 ns
* The code sits at mid-scale with the half-LSB cell on, as in the SAR's first trial.
.param en_rise=1 en_time=100n
.param half=1
Rrf rf 0 50
Rtmpl tmpl 0 50

.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(xchannel.xcore.emitp) v(xchannel.xcore.emitn) v(xchannel.xcore.tail) @n.xchannel.xbias.xmpop.nsg13_hv_pmos[ids] @n.xchannel.xopamp.xmsinkp.nsg13_hv_nmos[ids] @n.xchannel.xdac.xmunit5_0.nsg13_hv_nmos[ids]
tran 1n 4u 0 5n uic
* the core is extracted, so the tail's current is read as its drop across the two Re, which carry
* all of it at DC
let tail = v(xchannel.xcore.emitp) + v(xchannel.xcore.emitn) - 2*v(xchannel.xcore.tail)
let opamp_bias = abs(@n.xchannel.xbias.xmpop.nsg13_hv_pmos[ids])
* one of the op-amp's own copies, after its bias diode
let mirror_bias = abs(@n.xchannel.xopamp.xmsinkp.nsg13_hv_nmos[ids])
let dac_bias = abs(@n.xchannel.xdac.xmunit5_0.nsg13_hv_nmos[ids])

* compare the tail, the op-amp's bias and mirror and one DAC unit 1 us after enable with their settled values
meas tran tail_early find tail at=1.1u
meas tran tail_final avg tail from=3.5u to=4u
meas tran opamp_early find opamp_bias at=1.1u
meas tran opamp_final avg opamp_bias from=3.5u to=4u
meas tran mirror_early find mirror_bias at=1.1u
meas tran mirror_final avg mirror_bias from=3.5u to=4u
meas tran dac_early find dac_bias at=1.1u
meas tran dac_final avg dac_bias from=3.5u to=4u
let tail_error = 100*abs(tail_early/tail_final - 1)
let opamp_error = 100*abs(opamp_early/opamp_final - 1)
let mirror_error = 100*abs(mirror_early/mirror_final - 1)
let dac_error = 100*abs(dac_early/dac_final - 1)
let bias_error_pct = (tail_error + opamp_error + abs(tail_error - opamp_error))/2
let bias_error_pct = (bias_error_pct + mirror_error + abs(bias_error_pct - mirror_error))/2
let bias_error_pct = (bias_error_pct + dac_error + abs(bias_error_pct - dac_error))/2
let tail_drop_mv = tail_final*1e3
let opamp_bias_ua = opamp_final*1e6
let dac_unit_ua = dac_final*1e6
echo "tail_drop_mv = $&tail_drop_mv"
echo "opamp_bias_ua = $&opamp_bias_ua"
echo "opamp_mirror_error_pct = $&mirror_error"
echo "dac_unit_ua = $&dac_unit_ua"
echo "bias_error_pct = $&bias_error_pct"

* read out - ref at the first decision against its settled level at the same code
* The earliest first decision comes 725 ns after en (825 ns here), when en rises just before a clock edge: the
* second edge releases the SAR, the wait and the first window take 14 periods, and the comparator
* strobes on the falling edge half a period before the deciding edge.
let offset = v(out) - v(ref)
meas tran first_level find offset at=825n
meas tran settled_level avg offset from=3.5u to=4u
let first_decision_error_mv = abs(first_level - settled_level)*1e3
echo "first_decision_error_mv = $&first_decision_error_mv"
.endc
.end
