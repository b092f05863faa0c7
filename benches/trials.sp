SAR trial settling with forced codes

.include supplies.inc

* every node starts at zero and en rises at 100 ns, the clock held low as in the startup bench
* The clock edges are counted from en, 50 ns apart, as the startup bench counts them. Each trial's
* step comes on the deciding edge of the trial before, the first one on edge 16 after the wait and
* the first window. The windows of trials 2 to 6 are those of rtl/sar.sv, in periods.
.param en_rise=1 en_time=100n
.param period=50n edge=0.1n hold=500n
.param w2=5 w3=5 w4=4 w5=4 w6=3
.param s2={en_time+15*period}
.param s3={s2+w2*period} s4={s3+w3*period} s5={s4+w4*period} s6={s5+w5*period} s7={s6+w6*period}
.func bit(c, weight) {floor(c/weight) - 2*floor(c/(2*weight))}
Rrf rf 0 50
Rtmpl tmpl 0 50

* two channels, one stepping up and one down from mid-scale, each bit against the last one
.param cup1=32 cup2=48 cup3=40 cup4=44 cup5=46 cup6=47
.param cdown1=32 cdown2=16 cdown3=24 cdown4=20 cdown5=18 cdown6=17
Vref_down ref_down_source 0 0.6
Rref_down ref_down_source ref_down 50
Vhalf half_drive 0 {vddd}
Rhalf_up half_drive half_up 1k
Rhalf_down half_drive half_down 1k

* code lines through 1 kohm, as the fixture drives them
* The trial codes run first, then each trial's code is held again for one hold, latest first, to give
* its settled level.
Vcode0_up code0_up_source 0 pwl(0 {vddd*bit(cup1, 1)}
+ {s2} {vddd*bit(cup1, 1)} {s2+edge} {vddd*bit(cup2, 1)}
+ {s3} {vddd*bit(cup2, 1)} {s3+edge} {vddd*bit(cup3, 1)}
+ {s4} {vddd*bit(cup3, 1)} {s4+edge} {vddd*bit(cup4, 1)}
+ {s5} {vddd*bit(cup4, 1)} {s5+edge} {vddd*bit(cup5, 1)}
+ {s6} {vddd*bit(cup5, 1)} {s6+edge} {vddd*bit(cup6, 1)}
+ {s7+1*hold} {vddd*bit(cup6, 1)} {s7+1*hold+edge} {vddd*bit(cup5, 1)}
+ {s7+2*hold} {vddd*bit(cup5, 1)} {s7+2*hold+edge} {vddd*bit(cup4, 1)}
+ {s7+3*hold} {vddd*bit(cup4, 1)} {s7+3*hold+edge} {vddd*bit(cup3, 1)}
+ {s7+4*hold} {vddd*bit(cup3, 1)} {s7+4*hold+edge} {vddd*bit(cup2, 1)}
+ )
Rcode0_up code0_up_source code0_up 1k
Vcode1_up code1_up_source 0 pwl(0 {vddd*bit(cup1, 2)}
+ {s2} {vddd*bit(cup1, 2)} {s2+edge} {vddd*bit(cup2, 2)}
+ {s3} {vddd*bit(cup2, 2)} {s3+edge} {vddd*bit(cup3, 2)}
+ {s4} {vddd*bit(cup3, 2)} {s4+edge} {vddd*bit(cup4, 2)}
+ {s5} {vddd*bit(cup4, 2)} {s5+edge} {vddd*bit(cup5, 2)}
+ {s6} {vddd*bit(cup5, 2)} {s6+edge} {vddd*bit(cup6, 2)}
+ {s7+1*hold} {vddd*bit(cup6, 2)} {s7+1*hold+edge} {vddd*bit(cup5, 2)}
+ {s7+2*hold} {vddd*bit(cup5, 2)} {s7+2*hold+edge} {vddd*bit(cup4, 2)}
+ {s7+3*hold} {vddd*bit(cup4, 2)} {s7+3*hold+edge} {vddd*bit(cup3, 2)}
+ {s7+4*hold} {vddd*bit(cup3, 2)} {s7+4*hold+edge} {vddd*bit(cup2, 2)}
+ )
Rcode1_up code1_up_source code1_up 1k
Vcode2_up code2_up_source 0 pwl(0 {vddd*bit(cup1, 4)}
+ {s2} {vddd*bit(cup1, 4)} {s2+edge} {vddd*bit(cup2, 4)}
+ {s3} {vddd*bit(cup2, 4)} {s3+edge} {vddd*bit(cup3, 4)}
+ {s4} {vddd*bit(cup3, 4)} {s4+edge} {vddd*bit(cup4, 4)}
+ {s5} {vddd*bit(cup4, 4)} {s5+edge} {vddd*bit(cup5, 4)}
+ {s6} {vddd*bit(cup5, 4)} {s6+edge} {vddd*bit(cup6, 4)}
+ {s7+1*hold} {vddd*bit(cup6, 4)} {s7+1*hold+edge} {vddd*bit(cup5, 4)}
+ {s7+2*hold} {vddd*bit(cup5, 4)} {s7+2*hold+edge} {vddd*bit(cup4, 4)}
+ {s7+3*hold} {vddd*bit(cup4, 4)} {s7+3*hold+edge} {vddd*bit(cup3, 4)}
+ {s7+4*hold} {vddd*bit(cup3, 4)} {s7+4*hold+edge} {vddd*bit(cup2, 4)}
+ )
Rcode2_up code2_up_source code2_up 1k
Vcode3_up code3_up_source 0 pwl(0 {vddd*bit(cup1, 8)}
+ {s2} {vddd*bit(cup1, 8)} {s2+edge} {vddd*bit(cup2, 8)}
+ {s3} {vddd*bit(cup2, 8)} {s3+edge} {vddd*bit(cup3, 8)}
+ {s4} {vddd*bit(cup3, 8)} {s4+edge} {vddd*bit(cup4, 8)}
+ {s5} {vddd*bit(cup4, 8)} {s5+edge} {vddd*bit(cup5, 8)}
+ {s6} {vddd*bit(cup5, 8)} {s6+edge} {vddd*bit(cup6, 8)}
+ {s7+1*hold} {vddd*bit(cup6, 8)} {s7+1*hold+edge} {vddd*bit(cup5, 8)}
+ {s7+2*hold} {vddd*bit(cup5, 8)} {s7+2*hold+edge} {vddd*bit(cup4, 8)}
+ {s7+3*hold} {vddd*bit(cup4, 8)} {s7+3*hold+edge} {vddd*bit(cup3, 8)}
+ {s7+4*hold} {vddd*bit(cup3, 8)} {s7+4*hold+edge} {vddd*bit(cup2, 8)}
+ )
Rcode3_up code3_up_source code3_up 1k
Vcode4_up code4_up_source 0 pwl(0 {vddd*bit(cup1, 16)}
+ {s2} {vddd*bit(cup1, 16)} {s2+edge} {vddd*bit(cup2, 16)}
+ {s3} {vddd*bit(cup2, 16)} {s3+edge} {vddd*bit(cup3, 16)}
+ {s4} {vddd*bit(cup3, 16)} {s4+edge} {vddd*bit(cup4, 16)}
+ {s5} {vddd*bit(cup4, 16)} {s5+edge} {vddd*bit(cup5, 16)}
+ {s6} {vddd*bit(cup5, 16)} {s6+edge} {vddd*bit(cup6, 16)}
+ {s7+1*hold} {vddd*bit(cup6, 16)} {s7+1*hold+edge} {vddd*bit(cup5, 16)}
+ {s7+2*hold} {vddd*bit(cup5, 16)} {s7+2*hold+edge} {vddd*bit(cup4, 16)}
+ {s7+3*hold} {vddd*bit(cup4, 16)} {s7+3*hold+edge} {vddd*bit(cup3, 16)}
+ {s7+4*hold} {vddd*bit(cup3, 16)} {s7+4*hold+edge} {vddd*bit(cup2, 16)}
+ )
Rcode4_up code4_up_source code4_up 1k
Vcode5_up code5_up_source 0 pwl(0 {vddd*bit(cup1, 32)}
+ {s2} {vddd*bit(cup1, 32)} {s2+edge} {vddd*bit(cup2, 32)}
+ {s3} {vddd*bit(cup2, 32)} {s3+edge} {vddd*bit(cup3, 32)}
+ {s4} {vddd*bit(cup3, 32)} {s4+edge} {vddd*bit(cup4, 32)}
+ {s5} {vddd*bit(cup4, 32)} {s5+edge} {vddd*bit(cup5, 32)}
+ {s6} {vddd*bit(cup5, 32)} {s6+edge} {vddd*bit(cup6, 32)}
+ {s7+1*hold} {vddd*bit(cup6, 32)} {s7+1*hold+edge} {vddd*bit(cup5, 32)}
+ {s7+2*hold} {vddd*bit(cup5, 32)} {s7+2*hold+edge} {vddd*bit(cup4, 32)}
+ {s7+3*hold} {vddd*bit(cup4, 32)} {s7+3*hold+edge} {vddd*bit(cup3, 32)}
+ {s7+4*hold} {vddd*bit(cup3, 32)} {s7+4*hold+edge} {vddd*bit(cup2, 32)}
+ )
Rcode5_up code5_up_source code5_up 1k

Vcode0_down code0_down_source 0 pwl(0 {vddd*bit(cdown1, 1)}
+ {s2} {vddd*bit(cdown1, 1)} {s2+edge} {vddd*bit(cdown2, 1)}
+ {s3} {vddd*bit(cdown2, 1)} {s3+edge} {vddd*bit(cdown3, 1)}
+ {s4} {vddd*bit(cdown3, 1)} {s4+edge} {vddd*bit(cdown4, 1)}
+ {s5} {vddd*bit(cdown4, 1)} {s5+edge} {vddd*bit(cdown5, 1)}
+ {s6} {vddd*bit(cdown5, 1)} {s6+edge} {vddd*bit(cdown6, 1)}
+ {s7+1*hold} {vddd*bit(cdown6, 1)} {s7+1*hold+edge} {vddd*bit(cdown5, 1)}
+ {s7+2*hold} {vddd*bit(cdown5, 1)} {s7+2*hold+edge} {vddd*bit(cdown4, 1)}
+ {s7+3*hold} {vddd*bit(cdown4, 1)} {s7+3*hold+edge} {vddd*bit(cdown3, 1)}
+ {s7+4*hold} {vddd*bit(cdown3, 1)} {s7+4*hold+edge} {vddd*bit(cdown2, 1)}
+ )
Rcode0_down code0_down_source code0_down 1k
Vcode1_down code1_down_source 0 pwl(0 {vddd*bit(cdown1, 2)}
+ {s2} {vddd*bit(cdown1, 2)} {s2+edge} {vddd*bit(cdown2, 2)}
+ {s3} {vddd*bit(cdown2, 2)} {s3+edge} {vddd*bit(cdown3, 2)}
+ {s4} {vddd*bit(cdown3, 2)} {s4+edge} {vddd*bit(cdown4, 2)}
+ {s5} {vddd*bit(cdown4, 2)} {s5+edge} {vddd*bit(cdown5, 2)}
+ {s6} {vddd*bit(cdown5, 2)} {s6+edge} {vddd*bit(cdown6, 2)}
+ {s7+1*hold} {vddd*bit(cdown6, 2)} {s7+1*hold+edge} {vddd*bit(cdown5, 2)}
+ {s7+2*hold} {vddd*bit(cdown5, 2)} {s7+2*hold+edge} {vddd*bit(cdown4, 2)}
+ {s7+3*hold} {vddd*bit(cdown4, 2)} {s7+3*hold+edge} {vddd*bit(cdown3, 2)}
+ {s7+4*hold} {vddd*bit(cdown3, 2)} {s7+4*hold+edge} {vddd*bit(cdown2, 2)}
+ )
Rcode1_down code1_down_source code1_down 1k
Vcode2_down code2_down_source 0 pwl(0 {vddd*bit(cdown1, 4)}
+ {s2} {vddd*bit(cdown1, 4)} {s2+edge} {vddd*bit(cdown2, 4)}
+ {s3} {vddd*bit(cdown2, 4)} {s3+edge} {vddd*bit(cdown3, 4)}
+ {s4} {vddd*bit(cdown3, 4)} {s4+edge} {vddd*bit(cdown4, 4)}
+ {s5} {vddd*bit(cdown4, 4)} {s5+edge} {vddd*bit(cdown5, 4)}
+ {s6} {vddd*bit(cdown5, 4)} {s6+edge} {vddd*bit(cdown6, 4)}
+ {s7+1*hold} {vddd*bit(cdown6, 4)} {s7+1*hold+edge} {vddd*bit(cdown5, 4)}
+ {s7+2*hold} {vddd*bit(cdown5, 4)} {s7+2*hold+edge} {vddd*bit(cdown4, 4)}
+ {s7+3*hold} {vddd*bit(cdown4, 4)} {s7+3*hold+edge} {vddd*bit(cdown3, 4)}
+ {s7+4*hold} {vddd*bit(cdown3, 4)} {s7+4*hold+edge} {vddd*bit(cdown2, 4)}
+ )
Rcode2_down code2_down_source code2_down 1k
Vcode3_down code3_down_source 0 pwl(0 {vddd*bit(cdown1, 8)}
+ {s2} {vddd*bit(cdown1, 8)} {s2+edge} {vddd*bit(cdown2, 8)}
+ {s3} {vddd*bit(cdown2, 8)} {s3+edge} {vddd*bit(cdown3, 8)}
+ {s4} {vddd*bit(cdown3, 8)} {s4+edge} {vddd*bit(cdown4, 8)}
+ {s5} {vddd*bit(cdown4, 8)} {s5+edge} {vddd*bit(cdown5, 8)}
+ {s6} {vddd*bit(cdown5, 8)} {s6+edge} {vddd*bit(cdown6, 8)}
+ {s7+1*hold} {vddd*bit(cdown6, 8)} {s7+1*hold+edge} {vddd*bit(cdown5, 8)}
+ {s7+2*hold} {vddd*bit(cdown5, 8)} {s7+2*hold+edge} {vddd*bit(cdown4, 8)}
+ {s7+3*hold} {vddd*bit(cdown4, 8)} {s7+3*hold+edge} {vddd*bit(cdown3, 8)}
+ {s7+4*hold} {vddd*bit(cdown3, 8)} {s7+4*hold+edge} {vddd*bit(cdown2, 8)}
+ )
Rcode3_down code3_down_source code3_down 1k
Vcode4_down code4_down_source 0 pwl(0 {vddd*bit(cdown1, 16)}
+ {s2} {vddd*bit(cdown1, 16)} {s2+edge} {vddd*bit(cdown2, 16)}
+ {s3} {vddd*bit(cdown2, 16)} {s3+edge} {vddd*bit(cdown3, 16)}
+ {s4} {vddd*bit(cdown3, 16)} {s4+edge} {vddd*bit(cdown4, 16)}
+ {s5} {vddd*bit(cdown4, 16)} {s5+edge} {vddd*bit(cdown5, 16)}
+ {s6} {vddd*bit(cdown5, 16)} {s6+edge} {vddd*bit(cdown6, 16)}
+ {s7+1*hold} {vddd*bit(cdown6, 16)} {s7+1*hold+edge} {vddd*bit(cdown5, 16)}
+ {s7+2*hold} {vddd*bit(cdown5, 16)} {s7+2*hold+edge} {vddd*bit(cdown4, 16)}
+ {s7+3*hold} {vddd*bit(cdown4, 16)} {s7+3*hold+edge} {vddd*bit(cdown3, 16)}
+ {s7+4*hold} {vddd*bit(cdown3, 16)} {s7+4*hold+edge} {vddd*bit(cdown2, 16)}
+ )
Rcode4_down code4_down_source code4_down 1k
Vcode5_down code5_down_source 0 pwl(0 {vddd*bit(cdown1, 32)}
+ {s2} {vddd*bit(cdown1, 32)} {s2+edge} {vddd*bit(cdown2, 32)}
+ {s3} {vddd*bit(cdown2, 32)} {s3+edge} {vddd*bit(cdown3, 32)}
+ {s4} {vddd*bit(cdown3, 32)} {s4+edge} {vddd*bit(cdown4, 32)}
+ {s5} {vddd*bit(cdown4, 32)} {s5+edge} {vddd*bit(cdown5, 32)}
+ {s6} {vddd*bit(cdown5, 32)} {s6+edge} {vddd*bit(cdown6, 32)}
+ {s7+1*hold} {vddd*bit(cdown6, 32)} {s7+1*hold+edge} {vddd*bit(cdown5, 32)}
+ {s7+2*hold} {vddd*bit(cdown5, 32)} {s7+2*hold+edge} {vddd*bit(cdown4, 32)}
+ {s7+3*hold} {vddd*bit(cdown4, 32)} {s7+3*hold+edge} {vddd*bit(cdown3, 32)}
+ {s7+4*hold} {vddd*bit(cdown3, 32)} {s7+4*hold+edge} {vddd*bit(cdown2, 32)}
+ )
Rcode5_down code5_down_source code5_down 1k

Xup rf tmpl ref out_up clk cmp_up vcc_good_up code0_up code1_up code2_up code3_up code4_up code5_up half_up vcc vddd 0 en channel_analog
Xdown rf tmpl ref_down out_down clk cmp_down vcc_good_down code0_down code1_down code2_down code3_down code4_down code5_down half_down vcc vddd 0 en channel_analog
.include ../spice/channel.spice
Eoffset_up offset_up 0 out_up ref 1
Eoffset_down offset_down 0 out_down ref_down 1

* mark each strobe and each hold's end with one more volt, for the reads below
* The marks are the only way the control section learns the times, because it cannot read .param
* values and ngspice keeps the results of a netlist .meas out of reach of the control section.
Vmark mark 0 pwl(0 0
+ {s3-period/2} 0 {s3-period/2+edge} 1 {s4-period/2} 1 {s4-period/2+edge} 2
+ {s5-period/2} 2 {s5-period/2+edge} 3 {s6-period/2} 3 {s6-period/2+edge} 4
+ {s7-period/2} 4 {s7-period/2+edge} 5
+ {s7+hold} 5 {s7+hold+edge} 6 {s7+2*hold} 6 {s7+2*hold+edge} 7 {s7+3*hold} 7 {s7+3*hold+edge} 8
+ {s7+4*hold} 8 {s7+4*hold+edge} 9 {s7+5*hold} 9 {s7+5*hold+edge} 10)

.option method=gear reltol=1e-4
.control
save v(offset_up) v(offset_down) v(mark)
tran 1n 4.5u 0 5n uic

* print nothing from a run that stopped early
let stopped_at = time[length(time)-1]
if stopped_at lt 4.49e-6
  echo "trials: the transient stopped at $&stopped_at s"
  quit 1
end

* read out - ref on each trial's strobe and at the end of that code's hold
* Trial k strobes on mark k - 1 and its code's hold ends on mark 12 - k.
let trial_settling_mv = 0
foreach trial 2 3 4 5 6
  let strobe_mark = $trial - 1.5
  let settled_mark = 11.5 - $trial
  meas tran strobe_$trial when v(mark)=$&strobe_mark rise=1
  meas tran settled_$trial when v(mark)=$&settled_mark rise=1
  let strobe_at = strobe_$trial
  let settled_to = settled_$trial
  let settled_from = settled_to - 50e-9
  meas tran up_$trial find v(offset_up) at=$&strobe_at
  meas tran up_settled_$trial avg v(offset_up) from=$&settled_from to=$&settled_to
  meas tran down_$trial find v(offset_down) at=$&strobe_at
  meas tran down_settled_$trial avg v(offset_down) from=$&settled_from to=$&settled_to
  let error_mv = (up_$trial - up_settled_$trial)*1e3
  echo "error_mv_up_$trial = $&error_mv"
  let trial_settling_mv = (trial_settling_mv + abs(error_mv) + abs(trial_settling_mv - abs(error_mv)))/2
  let error_mv = (down_$trial - down_settled_$trial)*1e3
  echo "error_mv_down_$trial = $&error_mv"
  let trial_settling_mv = (trial_settling_mv + abs(error_mv) + abs(trial_settling_mv - abs(error_mv)))/2
end
echo "trial_settling_mv = $&trial_settling_mv"
.endc
.end
