* Supplies, reference, enable and clock

Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}
Vref ref_source 0 0.6
Rref ref_source ref 50  $ the largest reference source impedance the port table allows

* en is high throughout unless a bench sets en_rise=1, which raises it at en_time
* The clock is held low unless a bench sets clocked=1, so the comparator sits latched.
.param clocked=0 en_rise=0 en_time=50n
Ven en_source 0 pulse({vddd*(1-en_rise)} {vddd} {en_time} 1n 1n 1 2)
Ren en_source en 1k
Vclk clk_source 0 pulse(0 {vddd*clocked} 12.5n 0.5n 0.5n 24.5n 50n)
Rclk clk_source clk 50
