Channel gain at 6.85 GHz with the extracted core

.include fixture.inc

* blocks other than the core, which signoff supplies from its layout
.include ../spice/ports.spice
.include ../spice/bias.spice
.include ../spice/opamp.spice
.include ../spice/lowpass.spice
.include ../spice/dac.spice
.include ../spice/comparator.spice

* RF tone, -30 dBm, and template tone, -5 dBm, behind 50 ohm
.param ftone=6.85e9 arf=0 phase=0
Vrf rf_source 0 dc 0 sin(0 {2*arf} {ftone} 0 0 {phase})
Rrf rf_source rf 50
Vtmpl tmpl_source 0 dc 0 sin(0 0.3557 {ftone} 0 0 0)
Rtmpl tmpl_source tmpl 50

* The DC output is the lowpass's DC transfer times the DC of outp - outn, as in the gain bench: the
* transfer from two operating points eight DAC steps apart, the multiplier's DC from 8 to 16 ns.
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

* RF quiet, then the tone in phase
alterparam arf = 0
reset
tran 2p 16n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran quiet avg loads from=8n to=16n
set quiet = "$&quiet"
alterparam arf = 0.01
reset
tran 2p 16n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran tone avg loads from=8n to=16n

let inphase = tone - ($quiet)
let gain_6g85_db = 20*log10(abs(($transfer)*inphase)/0.01)
echo "gain_6g85_db = $&gain_6g85_db"
.endc
.end
