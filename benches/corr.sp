Coarse correlation sweep with fifth-derivative echoes

.include fixture.inc
.include pulses.inc

* template pulse at 2 ns, -5 dBm peak of 178 mV, and an echo of 20 mV peak, behind 50 ohm
.param delay=0 aecho=0
Btmpl tmpl_source 0 V = 0.3557*fifth((time - 2n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = 2*aecho*fifth((time - 2n - delay)/51p)
Rrf rf_source rf 50

.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn)

* integrate outp - outn over 0.5 to 3.5 ns, first with the echo absent
alterparam aecho = 0
reset
tran 1p 3.5n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran area integ loads from=0.5n to=3.5n
echo "point baseline 0 $&area"

alterparam aecho = 0.02
foreach delay -150e-12 -125e-12 -100e-12 -75e-12 -50e-12 -25e-12 0 25e-12 50e-12 75e-12 100e-12 125e-12 150e-12
  alterparam delay = $delay
  reset
  tran 1p 3.5n 0 5p
  let loads = v(xchannel.outp) - v(xchannel.outn)
  meas tran area integ loads from=0.5n to=3.5n
  echo "point fifth $delay $&area"
end
.endc
.end
