* two-stage Miller op-amp
.subckt opamp inp inn out ibias vcc gnd

* supply filter
* The 600 ohm and 66 pF filter adds about 22 dB of rejection at 50 MHz, where the loop gain is
* too low to hold out against the coupling of the PMOS devices to their rail. It drops about 0.48 V at tt,
* which the folding sources and the load, all referred to vfilt, can spare.
XRfilter vcc vfilt gnd rppd w=10u l=23u b=0
XCfilter0 vfilt gnd cap_cmim w=70u l=70u
XCfilter1 vfilt gnd cap_cmim w=70u l=70u
XCfilter2 vfilt gnd cap_cmim w=70u l=70u
XCfilter3 vfilt gnd cap_cmim w=70u l=70u
XCfilter4 vfilt gnd cap_cmim w=70u l=70u
XCfilter5 vfilt gnd cap_cmim w=70u l=70u
XCfilter6 vfilt gnd cap_cmim w=70u l=70u
XCfilter7 vfilt gnd cap_cmim w=70u l=70u
XCfilter8 vfilt gnd cap_cmim w=70u l=70u

* bias reference
XMbias ibias ibias gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ gm/ID 8 at L 2u: 1.217 A/m, so 10 uA needs W 8u

* source bias referred to the filtered rail
* vbp and vbf each run at four bias units, because they carry the gates of the load and the folding
* sources (about 3 pF each) and must swing about 1 V after en. At 10 uA out left its start-up level
* only 0.6 us after en at slow.
XMsinkp vbp ibias gnd gnd sg13_hv_nmos w=32u l=2u as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ four bias units, 40 uA
XMdiodep vbp vbp vfilt vfilt sg13_hv_pmos w=52u l=1u as=17.7p ad=17.7p ps=104.7u pd=104.7u  $ gm/ID 8 at L 1u: 0.766 A/m, so 40 uA needs W 52u

* folding source bias, a diode at the folding sources' own length, as vbp serves the L 1u load
XMsinkf vbf ibias gnd gnd sg13_hv_nmos w=32u l=2u as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ four bias units, 40 uA
XMdiodef vbf vbf source_f vfilt sg13_hv_pmos w=52u l=4u as=17.7p ad=17.7p ps=104.7u pd=104.7u  $ a copy of one folding source
XRdiodef vfilt source_f gnd rppd w=4u l=115u b=0  $ 7.5 kohm, the folding sources' own degeneration

* PMOS cascode bias
XMsinkc vbpc ibias gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdiodepc vbpc vbpc source_pc vfilt sg13_hv_pmos w=5.7u l=4u as=1.94p ad=1.94p ps=12.08u pd=12.08u  $ L 4u lowers vbpc for the longer folding sources: 0.45 V across them against a Vdsat of 0.31 V at slow
XRdiodepc vfilt source_pc gnd rppd w=1u l=115u b=0  $ 30 kohm: lowers vbpc by the 0.3 V that the folding sources' degeneration takes

* NMOS cascode bias
XMsourcen vbnc vbp vfilt vfilt sg13_hv_pmos w=13u l=1u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMdioden vbnc vbnc source_c gnd sg13_hv_nmos w=3.2u l=4u as=1.09p ad=1.09p ps=7.08u pd=7.08u  $ Vgs 1.1 at L 4u: 3.13 A/m, so 10 uA needs W 3.2u
XRdioden source_c gnd gnd rppd w=1u l=54u b=0  $ 14 kohm: raises vbnc over the mirror's degeneration, 50 to 90 mV above Vdsat for the mirror and its cascode

* input pair and tail
XMtail tail ibias gnd gnd sg13_hv_nmos w=32u l=2u as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ four bias units, 40 uA
* The pair grows in length more than width, because a wider pair loads the folding nodes and
* couples common-mode ripple across the inputs (225u x 3u gave 18 dB of supply rejection). Its
* mismatch is now the largest part of the offset; at L 3.5u the rejection at fast fell by 2 dB.
XMinp fold_p inp tail gnd sg13_hv_nmos w=100u l=2.5u as=34p ad=34p ps=200.7u pd=200.7u
XMinn fold_n inn tail gnd sg13_hv_nmos w=100u l=2.5u as=34p ad=34p ps=200.7u pd=200.7u  $ 250 um2: 0.63 mV of Vt spread across the pair; gm/ID 14 at 20 uA

* folding sources
* Each source sits on 7.5 kohm, 0.3 V at 40 uA, which took their share of the offset at out from
* 1.0 to 0.3 mV (op-amp alone in the low-pass, tt). Their gates are bias nodes, so the degeneration
* costs no signal pole.
XMfoldp fold_p vbf source_fp vfilt sg13_hv_pmos w=52u l=4u as=17.7p ad=17.7p ps=104.7u pd=104.7u
XRfoldp vfilt source_fp gnd rppd w=4u l=115u b=0
XMfoldn fold_n vbf source_fn vfilt sg13_hv_pmos w=52u l=4u as=17.7p ad=17.7p ps=104.7u pd=104.7u  $ four vbf units, 40 uA, gm/ID 4 at L 4u
XRfoldn vfilt source_fn gnd rppd w=4u l=115u b=0  $ 460 um2 of rppd: 0.1% of spread between the pair of resistors

* PMOS cascodes
XMcascp first vbpc fold_p vfilt sg13_hv_pmos w=32u l=0.45u as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMcascn mirror vbpc fold_n vfilt sg13_hv_pmos w=32u l=0.45u as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ gm/ID 12 at L 0.45u: 0.618 A/m, so 20 uA needs W 32u

* NMOS cascoded mirror, degenerated
* The mirror gets its match from 15 kohm in each source (gm R about 7), not from gate area: a longer
* mirror slows the pole at its gate, which sets the rejection at 50 MHz. 2 pF across each resistor
* bypasses it at 50 MHz, so the rejection stays at its old level. The wide, short device keeps the
* diode near first, which holds the systematic offset under 0.1 mV at out.
XMcmirn mirror vbnc low_n gnd sg13_hv_nmos w=43u l=1u as=14.6p ad=14.6p ps=86.7u pd=86.7u
XMcmirp first vbnc low_p gnd sg13_hv_nmos w=43u l=1u as=14.6p ad=14.6p ps=86.7u pd=86.7u  $ gm/ID 14 at L 1u, 0.05 V above Vdsat at fast
XMmirn low_n mirror source_n gnd sg13_hv_nmos w=66u l=0.5u as=22.4p ad=22.4p ps=132.7u pd=132.7u
XRmirn source_n gnd gnd rppd w=2u l=115u b=0
XCmirn source_n gnd cap_cmim w=36.5u l=36.5u
XMmirp low_p mirror source_p gnd sg13_hv_nmos w=66u l=0.5u as=22.4p ad=22.4p ps=132.7u pd=132.7u  $ gm/ID 21 at 20 uA, 33 um2
XRmirp source_p gnd gnd rppd w=2u l=115u b=0  $ 15 kohm, 0.34 V at tt; 230 um2 of rppd
XCmirp source_p gnd cap_cmim w=36.5u l=36.5u  $ 2 pF, 5 MHz against 15 kohm; 5 pF left a 75 ns tail after en, 0.3 mV at the first decision at slow

* second stage
XMdrive out first gnd gnd sg13_hv_nmos w=108u l=0.45u as=36.7p ad=36.7p ps=216.7u pd=216.7u  $ gm/ID 10 at L 0.45u: 4.62 A/m, so 0.5 mA needs W 108u
XMload out vbp vfilt vfilt sg13_hv_pmos w=13u l=1u m=50 as=4.42p ad=4.42p ps=26.68u pd=26.68u  $ 12.5 times the vbp diode, 0.5 mA

* Miller compensation
XRzero first miller gnd rppd w=2u l=16u b=0  $ 2.1k, puts the zero beyond the loop crossover
XCmiller miller out cap_cmim w=20u l=20u  $ 0.6 pF, 1.5 fF/um2

* wiring
Cwire_first first gnd 5f  $ estimated wire load
Cwire_fold_p fold_p gnd 5f  $ estimated wire load
Cwire_fold_n fold_n gnd 5f  $ estimated wire load
Cwire_out out gnd 10f  $ estimated wire load
Cwire_vfilt vfilt gnd 10f  $ estimated wire load
.ends opamp
