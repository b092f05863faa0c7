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

* whole channel with the SAR on the kit's cells, as transistors, and the power-on reset of vddd
* The calib bench runs this one. It includes the cell netlist that make sar writes (build/sar/sar.spice).
.subckt channel_cells rf tmpl ref out clk en recal done code0 code1 code2 code3 code4 code5 vcc vddd gnd
Xanalog rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd gnd en channel_analog
Xpor vddd gnd vddd_good por
Xsar clk en vcc_good vddd_good recal cmp code0 code1 code2 code3 code4 code5 half done vddd gnd sar
.ends channel_cells

* whole channel with the SAR run as its RTL and the power-on reset of vddd, for the supply ramps
.subckt channel rf tmpl ref out clk en recal done code0 code1 code2 code3 code4 code5 vcc vddd gnd
Xanalog rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd gnd en channel_analog
Xpor vddd gnd vddd_good por

* receive the SAR inputs on kit buffers
* Each input, cmp, vcc_good and the vddd flag among them, loads a real cell input, and the bridges
* below read only the buffer outputs.
Xclk_buffer clk_rx clk vddd gnd sg13g2_buf_1
Xen_buffer en_rx en vddd gnd sg13g2_buf_1
Xvcc_good_buffer vcc_good_rx vcc_good vddd gnd sg13g2_buf_1
Xvddd_good_buffer vddd_good_rx vddd_good vddd gnd sg13g2_buf_1
Xrecal_buffer recal_rx recal vddd gnd sg13g2_buf_1
Xcmp_buffer cmp_rx cmp vddd gnd sg13g2_buf_1

* run rtl/sar.sv, compiled by make sar, in d_cosim
* signoff writes the project's folder for $ROOT, the copy's own for a planted fault, so the library
* is found from any run folder. A deck run by hand must substitute it too.
* The bridges and d_cosim each take 10 ps rather than XSPICE's default 1 ns, and the output bridge
* ramps in 20 ps. The buffered code lines then cross half vddd 0.25 to 0.37 ns after clk (tt), the
* slowest being code5 on the largest DAC switches.
Asar_inputs [%vd(clk_rx gnd) %vd(en_rx gnd) %vd(vcc_good_rx gnd) %vd(vddd_good_rx gnd) %vd(recal_rx gnd) %vd(cmp_rx gnd)]
+ [clk_d en_d vcc_good_d vddd_good_d recal_d cmp_d] sar_threshold
.model sar_threshold adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
Asar [clk_d en_d vcc_good_d vddd_good_d recal_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d] sar_rtl
.model sar_rtl d_cosim simulation="$ROOT/build/sar/sar_cosim.so" delay=10p
Asar_outputs [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d]
+ [%vd(code5_tx gnd) %vd(code4_tx gnd) %vd(code3_tx gnd) %vd(code2_tx gnd) %vd(code1_tx gnd) %vd(code0_tx gnd) %vd(half_tx gnd) %vd(done_tx gnd)] sar_drive
.model sar_drive dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p

* drive the DAC and the pins from kit buffers
Xcode0_buffer code0 code0_tx vddd gnd sg13g2_buf_1
Xcode1_buffer code1 code1_tx vddd gnd sg13g2_buf_1
Xcode2_buffer code2 code2_tx vddd gnd sg13g2_buf_1
Xcode3_buffer code3 code3_tx vddd gnd sg13g2_buf_1
Xcode4_buffer code4 code4_tx vddd gnd sg13g2_buf_1
Xcode5_buffer code5 code5_tx vddd gnd sg13g2_buf_1
Xhalf_buffer half half_tx vddd gnd sg13g2_buf_1
Xdone_buffer done done_tx vddd gnd sg13g2_buf_1
.ends channel
