* Channel bench fixture

* supplies and reference
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Vref ref_source 0 0.6
Rref ref_source ref 10

* enable, clock and forced code, through real source resistances
* The clock is held low unless a bench sets clocked=1, so the comparator sits latched.
.param code=32 half=0 clocked=0 en_rise=0 en_time=50n
* en is high throughout unless a bench sets en_rise=1, which raises it at en_time
Ven en_source 0 pulse({vddd*(1-en_rise)} {vddd} {en_time} 1n 1n 1 2)
Ren en_source en 1k
Vclk clk_source 0 pulse(0 {vddd*clocked} 12.5n 0.5n 0.5n 24.5n 50n)
Rclk clk_source clk 50
Vcode0 code0_source 0 {vddd*(floor(code/1)-2*floor(code/2))}
Vcode1 code1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3_source 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4_source 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5_source 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vhalf half_source 0 {vddd*half}
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rcode5 code5_source code5 1k
Rhalf half_source half 1k

* channel without the SAR
Xchannel rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd 0 en channel_analog
.include ../spice/channel.spice
