* Bias references with start-up

.subckt bias en vcc vddd gnd vbrf vblo vtail iopamp idac vcc_good

* enable shifted up to vcc
XMen enb en gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sinks 10 uA easily from 1.08 V of en
XRen vcc enb gnd rhigh w=0.5u l=110u  $ about 300 kohm pull-up
XMenp en_hv enb vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenn en_hv enb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT core, VT ln(8) / R at 20 uA
* Every HBT of the bias runs at 0.1 mA or less, where self-heating is under 1 K, so each has selft=0:
* the kit's thermal node stalls the solver near zero current, as on a supply ramp (doc/failures.rst).
* PMOS unit: gm/ID 8 at L 1u gives 0.77 A/m (sg13_hv_pmos), so 20 uA needs W 26u
XMP1 ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u
XMP2 core_base ptat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u
XMP3 cascode ptat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u

* cascode holds the eight-unit collector at one Vbe, so Vce stays near 0.75 V
* gm/ID 12 at L 1u gives 0.93 A/m (sg13_hv_nmos), so 20 uA needs W 21.5u
XMC1 ptat_gate cascode core_collector gnd sg13_hv_nmos w=21.5u l=1u as=7.31p ad=7.31p ps=43.7u pd=43.7u
XMCS cascode cascode stack gnd sg13_hv_nmos w=21.5u l=1u as=7.31p ad=7.31p ps=43.7u pd=43.7u
XQS stack stack gnd gnd npn13G2 Nx=1 selft=0

XQ2 core_base core_base gnd gnd npn13G2 Nx=1 selft=0
XQ1_1 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_2 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_3 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_4 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_5 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_6 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_7 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XQ1_8 core_collector core_base core_emitter gnd npn13G2 Nx=1 selft=0
XRPTAT core_emitter gnd gnd rppd w=2u l=20.5u  $ 2.69 kohm: 53.8 mV / 20 uA

* Vbe / R cell, about 20 uA falling with temperature
* QV's collector drives a follower that holds its own base, so the loop has one slow node and a
* gain of gm / C there: 0.77 mS into 1 pF crosses near 120 MHz. A 10 fC kick into that node decays
* without ringing at every corner (bias alone). With 2 pF the cell took 0.4 us to start at slow,
* and every flat current waited for it.
XMPD ctat_gate ctat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u
XMPC vbe_collector ctat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u
XQV vbe_collector vbe_node gnd gnd npn13G2 Nx=8 selft=0  $ 0.68 V at 20 uA, 54 mV under one finger
XRV vbe_node gnd gnd rppd w=1u l=130u  $ 34 kohm: 0.68 V / 20 uA
* An sg13_lv follower keeps QV's Vce near 1.1 V (1.25 V cold); the sg13_hv cascode, its gate on
* the PTAT core's cascode bias, holds the follower's drain near 0.95 V.
XMF follower_drain vbe_collector vbe_node gnd sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMFC ctat_gate cascode follower_drain gnd sg13_hv_nmos w=100u l=1u ng=2 as=34p ad=34p ps=204u pd=204u
XCV vbe_collector gnd cap_cmim w=25.8u l=25.8u  $ 1 pF dominant pole

* flat current, PTAT and CTAT summed
* Ic falls 0.041 uA/K and Ip rises 0.073 uA/K, so 0.56 of Ip against 0.93 of Ic holds 29.7 uA
XMPS1 flat_node ctat_gate vcc vcc sg13_hv_pmos w=24.2u l=1u as=8.23p ad=8.23p ps=49.1u pd=49.1u
XMPS2 flat_node ptat_gate vcc vcc sg13_hv_pmos w=13.6u l=1u as=4.62p ad=4.62p ps=27.9u pd=27.9u
* NMOS flat unit: gm/ID 12 at L 1u, 0.93 A/m, so 29.7 uA needs W 32u. L 1u keeps the mirror
* gates near 3 pF, which the 30 uA diode charges within 100 ns of enable.
XMFD flat_node flat_node gnd gnd sg13_hv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMFP flat_gate flat_node gnd gnd sg13_hv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMPFD flat_gate flat_gate vcc vcc sg13_hv_pmos w=42u l=1u ng=2 as=14.3p ad=14.3p ps=85u pd=85u  $ 35 uA at 0.77 A/m

* quad base bias, vcc - 0.85 V from 0.4 mA in 2.12 kohm
* The sink's drain sits 1.7 V above its diode, which adds about 17% at gm/gds 113.
XRLO vcc vblo gnd rppd w=2u l=16.1u
* The sink's gate follows the flat current through about 40 kohm and its own 1.8 pF, so vblo falls
* at enable no faster than the tail comes up; a fast vblo put 1.55 V on the quad while the loads
* still carried no current.
XRLOG flat_node lo_gate gnd rppd w=1u l=150u
XMLO vblo lo_gate gnd gnd sg13_hv_nmos w=370u l=1u ng=8 as=126p ad=126p ps=750u pd=750u

* pair base bias, Vbe + 0.30 + 0.8 (vcc - 3.0)
* The divider gives 0.895 vcc at 3.6 kohm, which the sink's 34 kohm output resistance brings back
* to a 0.8 slope, and 0.64 mA of flat current takes the offset off it. QB runs at 0.1 mA, 42 mV under
* a pair unit at 0.5 mA, so the divider aims that much higher.
XRY1 vcc pair_emitter_ref gnd rppd w=2u l=30.5u  $ 4 kohm
XRY2 pair_emitter_ref gnd gnd rppd w=2u l=261u  $ 34 kohm
XMPB vbrf flat_gate vcc vcc sg13_hv_pmos w=117u l=1u ng=4 as=39.8p ad=39.8p ps=236u pd=236u  $ 0.1 mA
XQB vbrf vbrf pair_emitter_ref gnd npn13G2 Nx=1 selft=0

* The sink's output resistance must stand well above 3.2 kohm, or the 0.8 slope sags. It runs from
* its own diode at gm/ID 8 and L 2u (1.22 A/m, gm/gds 190), which leaves about 9% slope error.
XMPS1B flat_long ctat_gate vcc vcc sg13_hv_pmos w=24.2u l=1u as=8.23p ad=8.23p ps=49.1u pd=49.1u
XMPS2B flat_long ptat_gate vcc vcc sg13_hv_pmos w=13.6u l=1u as=4.62p ad=4.62p ps=27.9u pd=27.9u
XMFL flat_long flat_long gnd gnd sg13_hv_nmos w=24.4u l=2u as=8.3p ad=8.3p ps=49.5u pd=49.5u
XMY pair_emitter_ref flat_long gnd gnd sg13_hv_nmos w=636u l=2u ng=12 as=216p ad=216p ps=1280u pd=1280u

* tail reference, PTAT and CTAT currents summed into a cascoded fortieth of the tail device
* A plain diode held the reference 0.54 V above the tail's own Vds at slow, where the tail lost 17 %,
* and the PTAT current alone followed the rppd corner. XMTC now holds XMTD's drain at the tail node,
* and the CTAT share lifts slow against fast: 3.40, 4.15 and 5.18 mA at slow, tt and fast
* (operating points), against 2.67, 3.94 and 5.73 mA before.
XMPT tail_gate ptat_gate vcc vcc sg13_hv_pmos w=91u l=1u ng=4 as=30.9p ad=30.9p ps=184u pd=184u  $ 3.5 PTAT units of 26u: 74 uA at 27 C, 57 uA at slow
XMPTC tail_gate ctat_gate vcc vcc sg13_hv_pmos w=43.4u l=1u ng=2 as=14.8p ad=14.8p ps=88.2u pd=88.2u  $ 1.67 CTAT units: 35 uA, within 4 % at every corner
XMTD tail_replica tail_gate gnd gnd sg13_hv_nmos w=70u l=0.5u ng=2 as=23.8p ad=23.8p ps=141u pd=141u  $ a fortieth of the tail's W at its L; the tail's wider fingers and XMTC's triode at fast make the ratio 37 to 39
* At W 20u the operating point of one tt mismatch sample (seed 7) stopped on a quad HBT, and 22u
* converges there with the same die.
XMTC tail_gate tail_cascode tail_replica gnd sg13_hv_nmos w=22u l=0.5u ng=2 as=7.48p ad=7.48p ps=45.4u pd=45.4u  $ Vgs 0.94 V at 109 uA; near triode at fast, where the tail node comes within 10 mV of the gate
* cascode gate one PMOS Vsg above the pair-emitter reference, which sits 0.09 to 0.12 V above the tail node
XMPFS tail_cascode ptat_gate vcc vcc sg13_hv_pmos w=13u l=1u as=4.42p ad=4.42p ps=26.7u pd=26.7u  $ 11 uA at 27 C
XMPF gnd pair_emitter_ref tail_cascode tail_cascode sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u  $ own well; W sets XMTD's drain 14 mV above the tail node at slow, 22 mV under it at tt
XRTAIL tail_gate vtail gnd rppd w=1u l=38u  $ 10 kohm: isolates the 7 pF tail gate from the mirror diode and slows the tail to about 70 ns at both en edges

* start-up sense of the PTAT loop, at the old diode's density
* The summed reference also rises on the CTAT loop alone, which would release the PTAT kick early.
XMPTS tail_ref ptat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u  $ 21 uA at 27 C
XMTS tail_ref tail_ref gnd gnd sg13_hv_nmos w=12.8u l=0.5u as=4.35p ad=4.35p ps=26.3u pd=26.3u  $ 1.65 A/m like the old 114 uA in 70u, so XMSD1 trips as before

* op-amp current, flat; DAC current from the tail's PTAT and CTAT sources
XMPOP iopamp flat_gate vcc vcc sg13_hv_pmos w=13u l=1u as=4.42p ad=4.42p ps=26.7u pd=26.7u  $ 10 uA
* The NMOS drains and wiring on flat_gate load it to ground more than its diode can hold at
* 50 MHz, so the Vsg of XMPOP and XMPB moved with vcc ripple. 6 pF to vcc holds it.
XCflat flat_gate vcc cap_cmim w=63u l=63u  $ 6 pF, charged by the 35 uA flat diode in about 0.2 us at enable
XMPDAC idac ptat_gate vcc vcc sg13_hv_pmos w=51.4u l=1u ng=2 as=17.5p ad=17.5p ps=104u pd=104u  $ 1.98 PTAT units, 42 uA at 27 C: the tail's own PTAT and CTAT sources
XMPDACC idac ctat_gate vcc vcc sg13_hv_pmos w=9.05u l=1u as=3.08p ad=3.08p ps=18.8u pd=18.8u  $ 0.35 CTAT units, 7 uA at 27 C
* The quad's offset term goes as Ic VT / (VT + Iq Rq), so it rises 1.60 times from slow to fast
* against 1.52 for the tail, and idac carries more PTAT than the tail to follow it (39, 49 and 62 uA).

* power-down: mirror gates pulled to vcc while en is low
XMOFF1 ptat_gate en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFF2 ctat_gate en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFF3 flat_gate en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down levels: quad and pair bases pulled to vcc, tail gate grounded
* Every HBT node then sits within a small-current Vbe of vcc, so no Vce exceeds about 1.1 V. At the
* falling edge the bases must rise before the tail has died, or the quad emitters are left a Vbe
* under the old vblo with the collectors at vcc. XMOFFT is therefore weak, and the tail decays on its
* own mirror diode over some 20 ns while the pull-ups raise the bases. XMUPLO is sized so that lop,
* on 15 fF, does not run far ahead of lon, on 10 pF.
XMOFFT vtail enb gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUP vbrf en_hv vcc vcc sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMUPLO vblo en_hv vcc vcc sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* start-up kicks, released once each loop carries current
XRK1 en_hv kick_ptat gnd rhigh w=0.5u l=110u
XMSD1 kick_ptat tail_ref gnd gnd sg13_hv_nmos w=70u l=0.5u ng=2 as=23.8p ad=23.8p ps=141u pd=141u
XMST1 ptat_gate kick_ptat gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRK2 en_hv kick_ctat gnd rhigh w=0.5u l=110u
XMPK ctat_sense ctat_gate vcc vcc sg13_hv_pmos w=26u l=1u as=8.84p ad=8.84p ps=52.7u pd=52.7u
XMKD ctat_sense ctat_sense gnd gnd sg13_hv_nmos w=21.5u l=1u as=7.31p ad=7.31p ps=43.7u pd=43.7u
XMSD2 kick_ctat ctat_sense gnd gnd sg13_hv_nmos w=21.5u l=1u as=7.31p ad=7.31p ps=43.7u pd=43.7u
XMST2 ctat_gate kick_ctat gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcc_good, rising near 2.9 V and falling near 2.85 V
* A bandgap comparison of a divided vcc: the QV1 and QV8 sides carry equal currents when the
* divider tap stands at Vbe + 2 (RVE2 / RVE1) Delta Vbe, about 1.05 V. It runs from the divider alone,
* so a core that has not started yet never reads as a good supply, and en does not switch it.
XRVA vcc vg_cascode gnd rppd w=1u l=229u  $ cascode gates at 0.68 vcc
XRVT vg_cascode vg_tap gnd rppd w=1u l=218u
XRVB1 vg_tap vg_hyst gnd rppd w=1u l=256u  $ tap at 0.364 vcc while low
XRVB2 vg_hyst gnd gnd rppd w=1u l=6.5u  $ shorted while low, so the tap rises about 1.7 % once good
XMVH vg_hyst good_hv_n gnd gnd sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* The kit draws each HBT instance's area with a 10 % spread, whatever its size, so each side is
* sixteen instances: QV1 of one finger each and QV8 of eight, which keeps the 1:8 density ratio
* and cuts the Vbe spread to 0.6 mV a side.
XQV1_1 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_2 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_3 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_4 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_5 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_6 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_7 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_8 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_9 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_10 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_11 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_12 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_13 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_14 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_15 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV1_16 vg_c1 vg_tap vg_emitter gnd npn13G2 Nx=1 selft=0
XQV8_1 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_2 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_3 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_4 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_5 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_6 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_7 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_8 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_9 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_10 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_11 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_12 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_13 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_14 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_15 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XQV8_16 vg_c8 vg_tap vg_e8 gnd npn13G2 Nx=8 selft=0
XRVE1 vg_e8 vg_emitter gnd rppd w=1u l=35u  $ 9.2 kohm, 5 uA a side at balance; one Nx=8 instance gives less than eight times a finger's Is, so ln 8 overstates its Delta Vbe
XRVE2 vg_emitter gnd gnd rppd w=1u l=131u  $ 34 kohm, set for the least drift of the trip from -20 to 85 C
* cascodes keep both collectors about one Vgs under 0.68 vcc, so Vce stays near 1 V at 3.6 V
XMVC1 vg_d1 vg_cascode vg_c1 gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVC8 vg_d8 vg_cascode vg_c8 gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVP1 vg_d1 vg_d1 vcc vcc sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ 128 um2: 0.4 mV Vt spread; W/L 2 keeps Vsg near 1.2 V at 6 uA, 85 C
XMVP8 vg_d8 vg_d8 vcc vcc sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* compare the two currents at good_hv: QV1's copy up against QV8's copy down
XMVS1 good_hv vg_d1 vcc vcc sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMVS8 vg_m8 vg_d8 vcc vcc sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMVN8 vg_m8 vg_m8 gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 64 um2: 0.9 mV Vt spread, where 2 um2 gave 5 mV and most of the trip's spread
XMVM8 good_hv vg_m8 gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMVPD good_hv vg_emitter gnd gnd sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds good_hv low with no current, tens of nA at balance
XCVG good_hv gnd cap_cmim w=4.5u l=4.5u  $ 30 fF: against the copies' 10 fF from vcc, good_hv stays low while a fast vcc ramp starves the comparison
XMVIP good_hv_n good_hv vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVIN good_hv_n good_hv gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shift down to vddd
XMD good_n good_hv gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPU vddd good_n gnd rhigh w=0.5u l=73.5u
XMG1P good_1 good_n vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1N good_1 good_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2P good_2 good_1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2N good_2 good_1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3P vcc_good good_2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3N vcc_good good_2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
Cwire_ptat_gate ptat_gate gnd 20f
Cwire_flat_gate flat_gate gnd 20f
Cwire_vbrf vbrf gnd 30f
Cwire_vblo vblo gnd 30f

.ends bias
