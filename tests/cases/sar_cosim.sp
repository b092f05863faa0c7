SAR library in d_cosim against an ideal DAC

* clock, enable and flags on 1.2 V
Vclk clk 0 pulse(0 1.2 12.5n 0.5n 0.5n 24.5n 50n)
Ven en 0 pwl(0 0 300n 0 301n 1.2)
Vvcc_good vcc_good 0 1.2
Vvddd_good vddd_good 0 1.2
Vrecal recal 0 0

* ideal 1 mV a step DAC, and a comparator that is high while the code is above the target
.param target=21.5
Bdac dac 0 v = 1m*(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/1.2
Bcmp cmp 0 v = v(dac) > {target*1m} ? 1.2 : 0

* the library behind the same bridges as the channel
Ainputs [clk en vcc_good vddd_good recal cmp] [clk_d en_d vcc_good_d vddd_good_d recal_d cmp_d] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
Asar [clk_d en_d vcc_good_d vddd_good_d recal_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d] rtl
.model rtl d_cosim simulation="$ROOT/build/sar/sar_cosim.so" delay=10p
Aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d] [code5 code4 code3 code2 code1 code0 half done] drive
.model drive dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p

.control
tran 1n 2.5u
meas tran en_at when v(en)=0.6 rise=1
meas tran done_at when v(done)=0.6 rise=1
meas tran half_on when v(half)=0.6 rise=1
meas tran half_off when v(half)=0.6 fall=1
let last = length(time) - 1
let code_final = (v(code0)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 32*(v(code5)[last] gt 0.6)
let done_us = (done_at - en_at)*1e6
let half_on_us = (half_on - en_at)*1e6
let half_off_us = (half_off - en_at)*1e6
echo "code_final = $&code_final"
echo "done_us = $&done_us"
echo "half_on_us = $&half_on_us"
echo "half_off_us = $&half_off_us"
.endc
.end
