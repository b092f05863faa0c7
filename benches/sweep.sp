Correlation sweep with fifth- and seventh-derivative echoes

.include fixture.inc
.include pulses.inc

* template pulse at 2 ns, -5 dBm peak of 178 mV, and an echo of 20 mV peak, behind 50 ohm
.param delay=0 aecho=0 seventh_echo=0
Btmpl tmpl_source 0 V = 0.3557*fifth((time - 2n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = 2*aecho*(seventh_echo > 0.5 ? seventh((time - 2n - delay)/65p) : fifth((time - 2n - delay)/51p))
Rrf rf_source rf 50

.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn)

* the grid and the loop's values live in the constant plot, which every later plot sees
* compose reads each value in parentheses, or a list of negative numbers becomes one sum
compose delays values (-150e-12) (-125e-12) (-100e-12) (-80e-12) (-60e-12) (-50e-12) (-40e-12) (-30e-12) (-20e-12) (-10e-12) (0) (10e-12) (20e-12) (30e-12) (40e-12) (50e-12) (60e-12) (80e-12) (100e-12) (125e-12) (150e-12)
let delay_now = 0
let area_now = 0

* integrate outp - outn over 0.5 to 3.5 ns, first with the echo absent
alterparam aecho = 0
reset
tran 1p 3.5n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran baseline_area integ loads from=0.5n to=3.5n
echo "point baseline 0 $&baseline_area"

alterparam aecho = 0.02
* delays dense near the peak and coarse on the tails; amacorrelator/sweep.py holds the same grid
* Every delay gets its own measure name, because ngspice keeps a failed measure's old value.
foreach order 5 7
  set shape = fifth
  if $order = 7
    set shape = seventh
    alterparam seventh_echo = 1
  end
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let delay_now = delays[$index]
    alterparam delay = $&delay_now
    reset
    tran 1p 3.5n 0 5p
    let loads = v(xchannel.outp) - v(xchannel.outn)
    set prefix = area$order
    meas tran $prefix$index integ loads from=0.5n to=3.5n
    let area_now = $prefix$index
    echo "point $shape $&delay_now $&area_now"
  end
end
.endc
.end
