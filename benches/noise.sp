Output noise from 1 kHz to 20 MHz

.include fixture.inc

* quad held balanced: the template port is quiet, so .noise sees the quad at rest
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rtmpl tmpl 0 50

.control
noise v(out, ref) Vrf dec 20 1k 20meg
setplot noise2
let noise_rms_mv = onoise_total*1e3
echo "noise_rms_mv = $&noise_rms_mv"
.endc
.end
