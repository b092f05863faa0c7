opamp loop gain in the lowpass, double injection at the op-amp output
.option reltol=1e-4 method=gear

* set the supplies and enable
Vcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Ven en 0 {vddd}

* bias block for the op-amp's current; its other outputs idle
Xbias en vcc vddd 0 vbrf vblo vtail ibias idac vcc_good bias

* hold the multiplier loads at rest, vcc - 0.54 V behind 250 ohm
Vload load 0 {vdd-0.54}
Rloadp load inp 250
Rloadn load inn 250

* set the reference through the bench's 50 ohm
Vref ref_source 0 0.6
Rref ref_source ref 50  $ the largest reference source impedance the port table allows

* break the loop at the op-amp output
Xfilter inp inn ref out sumn sump 0 lowpass
Xamp sump sumn amp ibias vcc 0 opamp
Vinject out amp dc 0 ac 1
Iinject 0 out dc 0 ac 0

* load out with the comparator and its limiter, clock held low
Vclk clk 0 0
Xcomparator out ref clk cmp vddd vcc 0 comparator
Ccmp cmp 0 5f

.control
save v(out) v(amp) i(Vinject)

* check the operating point
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"

* inject voltage, then current
ac dec 40 10 10g
alter Vinject acmag=0
alter Iinject acmag=1
ac dec 40 10 10g

* combine the two runs
let tv = -ac1.v(amp) / ac1.v(out)
let ti = ac2.i(Vinject) / (1 - ac2.i(Vinject))
let loop = (tv*ti - 1) / (tv + ti + 2)
let gain = db(loop)
let phase = 180/pi * cph(loop)
let count = length(gain)

* find every 0 dB crossing and keep the smallest margin
let margin = 1e6
let crossing = 0
let found = 0
let k = 1
while k < count
  let above = gain[k-1]
  let below = gain[k]
  if (above ge 0 and below lt 0) or (above lt 0 and below ge 0)
    let share = above / (above - below)
    let ph = phase[k-1] + share * (phase[k] - phase[k-1])
    let pm = 180 + ph
    if found eq 0
      let crossing = frequency[k-1] + share * (frequency[k] - frequency[k-1])
    end
    if pm lt margin
      let margin = pm
    end
    let found = found + 1
  end
  let k = k + 1
end

* find the gain margin at the first -180 degree crossing
let margin_gain = 1e6
let k = 1
while k < count
  if phase[k-1] gt -180 and phase[k] le -180
    let margin_gain = -gain[k]
    break
  end
  let k = k + 1
end

* print the figures
let dc_gain = gain[0]
if found gt 0
  let unity = crossing / 1e6
  echo "phase_margin_deg = $&margin"
  echo "unity_gain_mhz = $&unity"
  echo "dc_gain_db = $&dc_gain"
  echo "crossings = $&found"
  if margin_gain lt 1e6
    echo "gain_margin_db = $&margin_gain"
  end
else
  echo "error: the loop gain never crosses 0 dB"
end
.endc
.end
