* Six-bit current-steering trim DAC
.subckt dac code0 code1 code2 code3 code4 code5 half up down idac vcc vddd gnd

* up sinks code x Iu and down (63 - code) x Iu, plus Iu while half is high; the channel puts up on
* the load that raises out

* mirror idac into nineteen reference units
* The bias block sources idac from the tail's PTAT and CTAT sources, 49 uA at 27 C (39 and 62 uA at
* slow and fast), so each unit carries Iu = 2.6 uA at 27 C and the span follows the quad's offset
* term. Over 40 mismatch samples the pre-trim offset has a sigma of 16.6 mV at slow and 22.0 mV at
* fast, and nineteen reference units span 5.0 sigma at both (82.8 and 109.9 mV). The units' gates
* come to about 12 pF, which the 49 uA charges in 0.25 us after enable.
XMref0 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 32 um2 a unit: DNL sigma about twice that of 128 um2, which measured 0.061 LSB worst
XMref1 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref2 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref3 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref4 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref5 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref6 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref7 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref8 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref9 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref10 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref11 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref12 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref13 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref14 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref15 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref16 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref17 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref18 idac idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire_idac idac gnd 5f  $ estimated wire load

* switch-gate rail, two diode drops above ground
* The switches' gates sit on vsteer (about 2.3 V) rather than on vddd, so the units' drains stay near
* 1.3 V whatever the logic supply, and vddd moves no unit's current. The rail follows idac, so it is
* off while en is low and comes up with the units after enable.
XMsteer_copy steer_gate idac gnd gnd sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ two units' current, 5.2 uA at 27 C
XMsteer_diode steer_gate steer_gate vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsteer_source vsteer steer_gate vcc vcc sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ eight times the diode: 33 to 52 uA charges vsteer in about 0.1 us
XMsteer_upper vsteer vsteer steer_mid gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ two diodes of 4u x 1u put vsteer at 2.36 to 2.39 V over the corners, as the mostly PTAT current offsets their Vgs
XMsteer_lower steer_mid steer_mid gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCsteer vsteer gnd cap_cmim w=26u l=26u  $ 1 pF: holds vsteer while the shifters recharge the switch gates, and keeps vcc ripple off it

* steer bit 0, 1 unit
XMcode0_n code0_b code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode0_p code0_b code0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift0_on gate0_down code0 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u x 0.45u pulls against a 1u x 0.5u PMOS from a 1.08 V gate at slow
XMshift0_off gate0_up code0_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift0_up gate0_up gate0_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ rises on 150 fF of switch gate in 10 ns at slow
XMshift0_down gate0_down gate0_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit0_0 tail0 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch0_p up gate0_up tail0 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2u a unit at L 0.45u: tail about 1.0 V under vsteer, switch Vds above 1.2 V at slow
XMswitch0_n down gate0_down tail0 gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steer bit 1, 2 units
XMcode1_n code1_b code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode1_p code1_b code1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift1_on gate1_down code1 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift1_off gate1_up code1_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift1_up gate1_up gate1_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift1_down gate1_down gate1_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit1_0 tail1 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit1_1 tail1 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch1_p up gate1_up tail1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMswitch1_n down gate1_down tail1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steer bit 2, 4 units
XMcode2_n code2_b code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode2_p code2_b code2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift2_on gate2_down code2 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift2_off gate2_up code2_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift2_up gate2_up gate2_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift2_down gate2_down gate2_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit2_0 tail2 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit2_1 tail2 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit2_2 tail2 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit2_3 tail2 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch2_p up gate2_up tail2 gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMswitch2_n down gate2_down tail2 gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* steer bit 3, 8 units
XMcode3_n code3_b code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode3_p code3_b code3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift3_on gate3_down code3 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift3_off gate3_up code3_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift3_up gate3_up gate3_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift3_down gate3_down gate3_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit3_0 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_1 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_2 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_3 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_4 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_5 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_6 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit3_7 tail3 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch3_p up gate3_up tail3 gnd sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMswitch3_n down gate3_down tail3 gnd sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* steer bit 4, 16 units
XMcode4_n code4_b code4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode4_p code4_b code4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift4_on gate4_down code4 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift4_off gate4_up code4_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift4_up gate4_up gate4_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift4_down gate4_down gate4_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit4_0 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_1 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_2 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_3 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_4 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_5 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_6 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_7 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_8 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_9 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_10 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_11 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_12 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_13 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_14 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit4_15 tail4 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch4_p up gate4_up tail4 gnd sg13_hv_nmos w=32u l=0.45u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMswitch4_n down gate4_down tail4 gnd sg13_hv_nmos w=32u l=0.45u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* steer bit 5, 32 units
XMcode5_n code5_b code5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcode5_p code5_b code5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift5_on gate5_down code5 gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift5_off gate5_up code5_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift5_up gate5_up gate5_down vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift5_down gate5_down gate5_up vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit5_0 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_1 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_2 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_3 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_4 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_5 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_6 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_7 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_8 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_9 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_10 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_11 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_12 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_13 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_14 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_15 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_16 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_17 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_18 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_19 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_20 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_21 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_22 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_23 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_24 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_25 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_26 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_27 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_28 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_29 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_30 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit5_31 tail5 idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch5_p up gate5_up tail5 gnd sg13_hv_nmos w=64u l=0.45u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XMswitch5_n down gate5_down tail5 gnd sg13_hv_nmos w=64u l=0.45u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u

* steer the half-LSB cell, dumped into vcc while half is low
XMhalf_n half_b half gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhalf_p half_b half vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift_half_on gate_dump half gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift_half_off gate_half half_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshift_half_up gate_half gate_dump vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshift_half_down gate_dump gate_half vsteer vsteer sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit_half tail_half idac gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch_half down gate_half tail_half gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswitch_dump vcc gate_dump tail_half gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

Cwire_outp up gnd 10f  $ estimated wire load
Cwire_outn down gnd 10f  $ estimated wire load
.ends dac
