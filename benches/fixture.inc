* Channel without the SAR, code forced

.include supplies.inc

* forced code, through real source resistances
.param code=32 half=0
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

Xchannel rf tmpl ref out clk cmp vcc_good code0 code1 code2 code3 code4 code5 half vcc vddd 0 en channel_analog
.include ../spice/channel.spice
