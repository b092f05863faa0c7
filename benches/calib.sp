Whole channel calibrating from enable

.include supplies.inc

* every node starts at zero with en low and the clock running, and en rises at 300 ns, once the
* vddd and vcc flags have been good for a few clock cycles as the port table asks
* template pulses every 50 ns from 700 ns on, RF quiet, no recalibration request
* The template starts once vbrf has come down after enable, because ngspice's self-heating HBT
* model stalls when a pulse meets the saturated pair during that fall (doc/failures.rst).
.param en_rise=1 en_time=300n clocked=1
.include template_late.inc
Rrf rf 0 50
Rrecal recal 0 1k

* Pull 27 uA (at tt) from outn, about +17 mV at out before trim, so that the search must end near
* code 20 and every DAC bit takes part. Nominal devices alone end on code 31 or 32, which any swap of
* two code lines leaves unchanged.
* At slow (the only corner at 3.0 V) the pull is 1.5 Mohm instead, which puts the first trial (code 32
* with the half-LSB cell) about 1 mV above ref. There a first decision on an output that has not
* settled keeps the wrong MSB and ends on code 32 with a whole LSB left.
.param shift_ohms = {vdd < 3.15 ? 1.5e6 : 1e5}
Rshift xchannel.xanalog.outn 0 {shift_ohms}

Xchannel rf tmpl ref out clk en recal done code0 code1 code2 code3 code4 code5 vcc vddd 0 channel_cells
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Cdone done 0 10f

* The SAR runs as its cell netlist on the kit's transistors, from make sar.
.include ../spice/channel.spice
.include ../build/sar/sar.spice

* A 2 ns step limit: with 5 ns, gear and trapezoidal integration each stopped some runs on
* "timestep too small" at a clock edge (doc/failures.rst).
.option method=gear reltol=1e-4
.control
save v(vddd) v(out) v(ref) v(done) v(en) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xchannel.half) v(xchannel.cmp)
tran 0.5n 2.3u 0 2n uic

* print the solver's statistics
rusage all

* print nothing from a run that stopped early
let stopped_at = time[length(time)-1]
if stopped_at lt 2.29e-6
  echo "calib: the transient stopped at $&stopped_at s"
  quit 1
end
wrdata calib.txt v(out) v(ref) v(done) v(en) v(clk) v(xchannel.half) v(xchannel.cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* time from en to done
let half_rail = 0.5*v(vddd)[length(v(vddd))-1]
meas tran en_rise when v(en)=$&half_rail rise=1
meas tran done_rise when v(done)=$&half_rail rise=1
let cal_time_us = (done_rise - en_rise)*1e6
echo "cal_time_us = $&cal_time_us"

* out - ref at each decision: the falling clock edge half a period before each trial ends
* Each trial gets its own measure names, because ngspice keeps a failed measure's old value. The
* windows of trials 2 to 6 are 5, 5, 4, 4 and 3 periods, as in rtl/sar.sv, and done rises on the
* last trial's deciding edge.
let last_edge = 12.5e-9 + 50e-9*floor((done_rise - 12.5e-9)/50e-9)
set edge = "$&last_edge"
let sum_code = 0
let sum_level = 0
let sum_code2 = 0
let sum_product = 0
foreach trial 1 2 3 4 5 6
  let periods_after = 5*(2 gt $trial) + 5*(3 gt $trial) + 4*(4 gt $trial) + 4*(5 gt $trial) + 3*(6 gt $trial)
  let decision = $edge - periods_after*50e-9 - 25e-9
  meas tran level_$trial find v(out) at=$&decision
  meas tran reference_$trial find v(ref) at=$&decision
  meas tran bit0_$trial find v(code0) at=$&decision
  meas tran bit1_$trial find v(code1) at=$&decision
  meas tran bit2_$trial find v(code2) at=$&decision
  meas tran bit3_$trial find v(code3) at=$&decision
  meas tran bit4_$trial find v(code4) at=$&decision
  meas tran bit5_$trial find v(code5) at=$&decision
  let trial_code = (bit0_$trial gt half_rail) + 2*(bit1_$trial gt half_rail) + 4*(bit2_$trial gt half_rail) + 8*(bit3_$trial gt half_rail) + 16*(bit4_$trial gt half_rail) + 32*(bit5_$trial gt half_rail)
  let error_mv = (level_$trial - reference_$trial)*1e3
  echo "error_mv_$trial = $&error_mv"
  echo "trial_code_$trial = $&trial_code"
  let sum_code = sum_code + trial_code
  let sum_level = sum_level + error_mv
  let sum_code2 = sum_code2 + trial_code*trial_code
  let sum_product = sum_product + trial_code*error_mv
end

* code predicted by the run's own steps: the last code below the crossing of a straight line
* through the six trial levels, which carry the half-LSB cell
let step_mv = (6*sum_product - sum_code*sum_level)/(6*sum_code2 - sum_code*sum_code)
let intercept_mv = (sum_level - step_mv*sum_code)/6
let code_expected = floor(-intercept_mv/step_mv)
let code_expected = (code_expected lt 0)*0 + (code_expected ge 0)*((code_expected gt 63)*63 + (code_expected le 63)*code_expected)
echo "step_mv = $&step_mv"
echo "code_expected = $&code_expected"

* held offset, averaged over whole template periods once the half-LSB step has settled
let offset = v(out) - v(ref)
meas tran held avg offset from=2.2u to=2.3u
let offset_mv = abs(held)*1e3
let code_final = (v(code0)[length(v(code0))-1] gt half_rail) + 2*(v(code1)[length(v(code1))-1] gt half_rail) + 4*(v(code2)[length(v(code2))-1] gt half_rail) + 8*(v(code3)[length(v(code3))-1] gt half_rail) + 16*(v(code4)[length(v(code4))-1] gt half_rail) + 32*(v(code5)[length(v(code5))-1] gt half_rail)
let code_error = abs(code_final - code_expected)
echo "code_final = $&code_final"
echo "code_error = $&code_error"
echo "offset_mv = $&offset_mv"
.endc
.end
