* StrongARM comparator with input limiters
.subckt comparator inp inn clk cmp vddd vcc gnd

* bias the limiters
* The replica source sits at three quarters of vddd, so the pass gates track the logic supply and the
* limited outputs clamp below vddd at every corner while 0.4 to 0.8 V passes with margin.
* A gate-only load would let a limited output creep up to its input, so a bleed of about 10 nA
* (1/400 of the replica current) defines the clamp. Each input supplies that bleed.
XMbias_top pbias pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 0.1 to 0.4 A/m at L 2u, gm/ID 8 or above
XRbias pbias gate_limit gnd rhigh w=0.5u l=100u b=0  $ 1360 ohm/sq, 296 kohm for 1 to 4 uA
XMreplica gate_limit gate_limit replica_source gnd sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ copy of the pass devices
XRdivider_top vddd replica_source gnd rhigh w=1u l=21u b=0  $ 30 kohm unit, 10 uA from vddd
XRdivider_1 replica_source divider_1 gnd rhigh w=1u l=21u b=0
XRdivider_2 divider_1 divider_2 gnd rhigh w=1u l=21u b=0
XRdivider_3 divider_2 gnd gnd rhigh w=1u l=21u b=0
XMbleed_copy bleed_gate pbias vcc vcc sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tenth of the replica current
XMbleed_diode bleed_gate bleed_gate gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* limit inp
XMpass_p inp gate_limit limited_p gnd sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ gm/ID 5 at L 2u: 3.9 A/m, about 2 kohm on at 0.3 V overdrive
XMbleed_p limited_p bleed_gate gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1/40 of the bleed diode, about 10 nA
Cwire_limited_p limited_p gnd 3f  $ estimated wire load

* limit inn
XMpass_n inn gate_limit limited_n gnd sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ identical to the inp limiter
XMbleed_n limited_n bleed_gate gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire_limited_n limited_n gnd 3f  $ estimated wire load

* invert the clock
XMclk_n clk_b clk gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMclk_p clk_b clk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwire_clk_b clk_b gnd 5f  $ estimated wire load

* bias the preamplifier
* The tail currents follow vddd - Vgs over the same rppd as the loads, so each load drops about 0.45
* of vddd - Vgs and both stages keep their pairs in saturation from 1.08 to 1.32 V at every corner
* (0.65 left the first pair 0.06 V of Vds and a gain of 1.5 at ff, 85 C and 1.08 V).
XRpre_ref vddd pre_bias gnd rppd w=1u l=288u b=0  $ 260 ohm/sq, 75 kohm for about 10 uA
XMpre_ref pre_bias pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ gm/ID 15 at L 1u: 1.84 A/m
XMpre_tail_a pre_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ four copies of the reference, about 40 uA; two 12 um devices gave 25% more
XMpre_tail_b pre_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpre_tail_c pre_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpre_tail_d pre_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* preamplify
* Two stages ahead of the latch divide its offset by about 40 and keep its kickback off inp and inn,
* so source impedances that differ between the two inputs do not move the threshold.
XMpre_in_p pre_n limited_p pre_tail gnd sg13_lv_nmos w=96u l=4u ng=2 as=32.6p ad=32.6p ps=193u pd=193u  $ 384 um2: 0.28 mV sigma with 3.9 mV um, the largest share left
XMpre_in_n pre_p limited_n pre_tail gnd sg13_lv_nmos w=96u l=4u ng=2 as=32.6p ad=32.6p ps=193u pd=193u
XRload_n vddd pre_n gnd rppd w=2u l=131u b=0  $ 16.9 kohm, gain near 6.5; 2 um wide for matching
XRload_p vddd pre_p gnd rppd w=2u l=131u b=0
Cwire_pre_n pre_n gnd 3f  $ estimated wire load
Cwire_pre_p pre_p gnd 3f  $ estimated wire load
XChold_pre_n pre_n gnd cap_cmim w=10u l=10u  $ absorbs the kick passed back by the second stage, about 12 ns with the loads and gates
XChold_pre_p pre_p gnd cap_cmim w=10u l=10u

* second stage
XMsecond_tail_a second_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 40 uA as in the first stage, so the latch sees the same common mode
XMsecond_tail_b second_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMsecond_tail_c second_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMsecond_tail_d second_tail pre_bias gnd gnd sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cwire_second_tail second_tail gnd 3f  $ estimated wire load
XMsecond_in_p second_n pre_p second_tail gnd sg13_lv_nmos w=48u l=1u ng=1 as=16.3p ad=16.3p ps=96.68u pd=96.68u  $ 48 um2: 0.8 mV sigma, 0.12 mV at the input; L 1u keeps its gate load small
XMsecond_in_n second_p pre_n second_tail gnd sg13_lv_nmos w=48u l=1u ng=1 as=16.3p ad=16.3p ps=96.68u pd=96.68u
XRsecond_load_n vddd second_n gnd rppd w=2u l=131u b=0  $ as in the first stage
XRsecond_load_p vddd second_p gnd rppd w=2u l=131u b=0
Cwire_second_n second_n gnd 3f  $ estimated wire load
Cwire_second_p second_p gnd 3f  $ estimated wire load
XChold_n second_n gnd cap_cmim w=10u l=10u  $ holds the latch inputs against kickback during the decision
XChold_p second_p gnd cap_cmim w=10u l=10u

* latch input pair and tail
XMin_p side_p second_p tail gnd sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 8 um2, 2 mV sigma; a larger pair kicks the preamplifier harder
XMin_n side_n second_n tail gnd sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtail tail clk_b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled latch
XMlatch_np decide_p decide_n side_p gnd sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 16 um2, its offset divided by the input gain
XMlatch_nn decide_n decide_p side_n gnd sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMlatch_pp decide_p decide_n vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMlatch_pn decide_n decide_p vddd vddd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cwire_decide_p decide_p gnd 3f  $ estimated wire load
Cwire_decide_n decide_n gnd 3f  $ estimated wire load

* reset while clk is high
XMreset_dp decide_p clk_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset_dn decide_n clk_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset_sp side_p clk_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreset_sn side_n clk_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer the latch outputs
XMbuf_np set decide_p gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf_pp set decide_p vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbuf_nn clear decide_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuf_pn clear decide_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold the decision in a NOR set-reset latch
XMsr_n1 cmp clear gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsr_n2 cmp cmp_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsr_p1 sr_mid_p clear vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_p2 cmp cmp_b sr_mid_p vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_n3 cmp_b set gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsr_n4 cmp_b cmp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsr_p3 sr_mid_n set vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr_p4 cmp_b cmp sr_mid_n vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
