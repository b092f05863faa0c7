* Correlation receiver channel

* analog channel, with the DAC code and comparator clock as ports
* The lowpass takes outn on its inverting half, so out - ref follows outp - outn, which is positive
* for an echo in phase with the template. The DAC's up leg sinks from outn, so raising the code
* raises out, and its down leg, with the half-LSB cell, sinks from outp.
.subckt channel_analog rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd gnd en
Xports rf tmpl rfp rfn lop lon vbrf vblo gnd ports
Xcore rfp rfn lop lon outp outn vtail vcc gnd gilbert
Xbias en vcc vddd gnd vbrf vblo vtail iopamp idac vcc_good bias
Xlowpass outn outp ref out sumn sump gnd lowpass
Xopamp sump sumn out iopamp vcc gnd opamp
Xdac code0 code1 code2 code3 code4 code5 half outn outp idac vcc vddd gnd dac
Xcomparator out ref clk cmp vddd vcc gnd comparator
.ends channel_analog

* whole channel with the SAR on standard cells and the power-on reset of vddd
.subckt channel rf tmpl ref out clk en recal done code0 code1 code2 code3 code4 code5 vcc vddd gnd
Xanalog rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd gnd en channel_analog
Xpor vddd gnd vddd_good por
Xsar clk en vcc_good vddd_good recal cmp code0 code1 code2 code3 code4 code5 half done vddd gnd sar
.ends channel
