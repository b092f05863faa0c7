Channel gain at 3.5, 6.85 and 10 GHz

.include fixture.inc

* RF tone, -30 dBm, and template tone, -5 dBm, behind 50 ohm
.param ftone=6.85e9 arf=0 phase=0
Vrf rf_source 0 dc 0 sin(0 {2*arf} {ftone} 0 0 {phase})
Rrf rf_source rf 50
Vtmpl tmpl_source 0 dc 0 sin(0 0.3557 {ftone} 0 0 0)
Rtmpl tmpl_source tmpl 50

* The DC output is the lowpass's DC transfer times the DC of outp - outn. The transfer comes from
* two operating points eight DAC steps apart, and the multiplier's DC from 6 to 12 ns of tone, so
* no run waits the 200 ns that the 5 MHz lowpass needs under a 5 ps step.
.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(xchannel.outp) v(xchannel.outn)

* lowpass DC transfer from two operating points; shell variables carry results across plots
op
let difference = v(out) - v(ref)
set out_low = "$&difference"
let difference = v(xchannel.outp) - v(xchannel.outn)
set loads_low = "$&difference"
alterparam code = 40
reset
op
let transfer = (v(out) - v(ref) - ($out_low))/(v(xchannel.outp) - v(xchannel.outn) - ($loads_low))
set transfer = "$&transfer"
echo "lowpass_dc_gain = $transfer"
alterparam code = 32

set gain_list = ( )
set phase_list = ( )
foreach frequency 3.5e9 6.85e9 10e9
  alterparam ftone = $frequency

  * RF quiet, in phase and in quadrature
  alterparam arf = 0
  alterparam phase = 0
  reset
  tran 2p 12n 0 5p
  let loads = v(xchannel.outp) - v(xchannel.outn)
  meas tran quiet avg loads from=6n to=12n
  set quiet = "$&quiet"
  alterparam arf = 0.01
  reset
  tran 2p 12n 0 5p
  let loads = v(xchannel.outp) - v(xchannel.outn)
  meas tran tone avg loads from=6n to=12n
  set tone = "$&tone"
  alterparam phase = 90
  reset
  tran 2p 12n 0 5p
  let loads = v(xchannel.outp) - v(xchannel.outn)
  meas tran quadrature avg loads from=6n to=12n

  let inphase = ($tone) - ($quiet)
  let gain = 20*log10(abs(($transfer)*inphase)/0.01)
  let angle = 180/pi*atan((quadrature - ($quiet))/inphase)
  if inphase < 0
    let angle = angle + 180
  end
  set gain_list = ( $gain_list "($&gain)" )
  set phase_list = ( $phase_list "($&angle)" )
end

* compose reads each value in parentheses, or a list of negative numbers becomes one sum
compose gains values $gain_list
compose phases values $phase_list
let gain_3g5_db = gains[0]
let gain_6g85_db = gains[1]
let gain_10g_db = gains[2]
let flatness_db = vecmax(gains) - vecmin(gains)
let phase_3g5_deg = phases[0]
let phase_6g85_deg = phases[1]
let phase_10g_deg = phases[2]
echo "gain_3g5_db = $&gain_3g5_db"
echo "gain_6g85_db = $&gain_6g85_db"
echo "gain_10g_db = $&gain_10g_db"
echo "flatness_db = $&flatness_db"
echo "phase_3g5_deg = $&phase_3g5_deg"
echo "phase_6g85_deg = $&phase_6g85_deg"
echo "phase_10g_deg = $&phase_10g_deg"

* lag of the RF path behind the template, from the quadrature phase at each tone
compose tones values 3.5e9 6.85e9 10e9
let lags_ps = 1e12*phases/(360*tones)
let lag_max_ps = vecmax(abs(lags_ps))
let lag_3g5_ps = lags_ps[0]
let lag_6g85_ps = lags_ps[1]
let lag_10g_ps = lags_ps[2]
echo "lag_3g5_ps = $&lag_3g5_ps"
echo "lag_6g85_ps = $&lag_6g85_ps"
echo "lag_10g_ps = $&lag_10g_ps"
echo "lag_max_ps = $&lag_max_ps"
.endc
.end
