* Gilbert multiplier core

.subckt gilbert rfp rfn lop lon outp outn vtail vcc gnd

* loads, 2 mA a side plus the lowpass and DAC currents
* 250 ohm: the 0.54 V drop holds quad Vce under 1.45 V at the template's trough at 3.6 V and -20 C,
* and leaves quad Vcb near 0.15 V at the template's peak at 3.0 V. Each load is two segments in series,
* drawn ABBA with a dummy at each end; the dummies are shorted on vcc in the layout and listed so here.
XRLp1 outp loadp gnd rppd w=8u l=3.575u
XRLp2 loadp vcc gnd rppd w=8u l=3.575u
XRLn1 outn loadn gnd rppd w=8u l=3.575u
XRLn2 loadn vcc gnd rppd w=8u l=3.575u
XRLd1 vcc vcc gnd rppd w=8u l=3.575u
XRLd2 vcc vcc gnd rppd w=8u l=3.575u

* quad, sixteen units a device at 62.5 uA
* gm/IC 36.8 /V and fT 66 GHz at 62.5 uA (npn13g2_summary.csv, 27 C); sixteen units bring the
* Vbe difference of a pair down to sqrt(2) x 2.6 mV / 4 = 0.92 mV
XQA1_1  outn lop qa1 gnd npn13G2 Nx=1
XQA1_2  outn lop qa1 gnd npn13G2 Nx=1
XQA1_3  outn lop qa1 gnd npn13G2 Nx=1
XQA1_4  outn lop qa1 gnd npn13G2 Nx=1
XQA1_5  outn lop qa1 gnd npn13G2 Nx=1
XQA1_6  outn lop qa1 gnd npn13G2 Nx=1
XQA1_7  outn lop qa1 gnd npn13G2 Nx=1
XQA1_8  outn lop qa1 gnd npn13G2 Nx=1
XQA1_9  outn lop qa1 gnd npn13G2 Nx=1
XQA1_10 outn lop qa1 gnd npn13G2 Nx=1
XQA1_11 outn lop qa1 gnd npn13G2 Nx=1
XQA1_12 outn lop qa1 gnd npn13G2 Nx=1
XQA1_13 outn lop qa1 gnd npn13G2 Nx=1
XQA1_14 outn lop qa1 gnd npn13G2 Nx=1
XQA1_15 outn lop qa1 gnd npn13G2 Nx=1
XQA1_16 outn lop qa1 gnd npn13G2 Nx=1
XQA2_1  outp lon qa2 gnd npn13G2 Nx=1
XQA2_2  outp lon qa2 gnd npn13G2 Nx=1
XQA2_3  outp lon qa2 gnd npn13G2 Nx=1
XQA2_4  outp lon qa2 gnd npn13G2 Nx=1
XQA2_5  outp lon qa2 gnd npn13G2 Nx=1
XQA2_6  outp lon qa2 gnd npn13G2 Nx=1
XQA2_7  outp lon qa2 gnd npn13G2 Nx=1
XQA2_8  outp lon qa2 gnd npn13G2 Nx=1
XQA2_9  outp lon qa2 gnd npn13G2 Nx=1
XQA2_10 outp lon qa2 gnd npn13G2 Nx=1
XQA2_11 outp lon qa2 gnd npn13G2 Nx=1
XQA2_12 outp lon qa2 gnd npn13G2 Nx=1
XQA2_13 outp lon qa2 gnd npn13G2 Nx=1
XQA2_14 outp lon qa2 gnd npn13G2 Nx=1
XQA2_15 outp lon qa2 gnd npn13G2 Nx=1
XQA2_16 outp lon qa2 gnd npn13G2 Nx=1
XQB1_1  outp lop qb1 gnd npn13G2 Nx=1
XQB1_2  outp lop qb1 gnd npn13G2 Nx=1
XQB1_3  outp lop qb1 gnd npn13G2 Nx=1
XQB1_4  outp lop qb1 gnd npn13G2 Nx=1
XQB1_5  outp lop qb1 gnd npn13G2 Nx=1
XQB1_6  outp lop qb1 gnd npn13G2 Nx=1
XQB1_7  outp lop qb1 gnd npn13G2 Nx=1
XQB1_8  outp lop qb1 gnd npn13G2 Nx=1
XQB1_9  outp lop qb1 gnd npn13G2 Nx=1
XQB1_10 outp lop qb1 gnd npn13G2 Nx=1
XQB1_11 outp lop qb1 gnd npn13G2 Nx=1
XQB1_12 outp lop qb1 gnd npn13G2 Nx=1
XQB1_13 outp lop qb1 gnd npn13G2 Nx=1
XQB1_14 outp lop qb1 gnd npn13G2 Nx=1
XQB1_15 outp lop qb1 gnd npn13G2 Nx=1
XQB1_16 outp lop qb1 gnd npn13G2 Nx=1
XQB2_1  outn lon qb2 gnd npn13G2 Nx=1
XQB2_2  outn lon qb2 gnd npn13G2 Nx=1
XQB2_3  outn lon qb2 gnd npn13G2 Nx=1
XQB2_4  outn lon qb2 gnd npn13G2 Nx=1
XQB2_5  outn lon qb2 gnd npn13G2 Nx=1
XQB2_6  outn lon qb2 gnd npn13G2 Nx=1
XQB2_7  outn lon qb2 gnd npn13G2 Nx=1
XQB2_8  outn lon qb2 gnd npn13G2 Nx=1
XQB2_9  outn lon qb2 gnd npn13G2 Nx=1
XQB2_10 outn lon qb2 gnd npn13G2 Nx=1
XQB2_11 outn lon qb2 gnd npn13G2 Nx=1
XQB2_12 outn lon qb2 gnd npn13G2 Nx=1
XQB2_13 outn lon qb2 gnd npn13G2 Nx=1
XQB2_14 outn lon qb2 gnd npn13G2 Nx=1
XQB2_15 outn lon qb2 gnd npn13G2 Nx=1
XQB2_16 outn lon qb2 gnd npn13G2 Nx=1

* quad emitter networks
* 24 ohm is about VT / 1 mA, which gives the least offset for a given mixing gain; 17 um2 each
* The drawn emitter metal adds 2.28 to 2.35 ohm (solved by layout/gilbert.py), so each resistor is
* 21.7 ohm. The 0.83 pF shunt puts a zero at 8 GHz, so the template side gets the same lead as the RF pair.
XRQA1 qa1 collp gnd rppd w=16u l=1.065u
XRQA2 qa2 collp gnd rppd w=16u l=1.065u
XRQB1 qb1 colln gnd rppd w=16u l=1.065u
XRQB2 qb2 colln gnd rppd w=16u l=1.065u
XCQA1 qa1 collp cap_cmim w=23.5u l=23.5u
XCQA2 qa2 collp cap_cmim w=23.5u l=23.5u
XCQB1 qb1 colln cap_cmim w=23.5u l=23.5u
XCQB2 qb2 colln cap_cmim w=23.5u l=23.5u

* RF pair, four units a side at 0.5 mA
* fT 298 GHz and Vbe 0.844 V at 0.5 mA (npn13g2_summary.csv, 27 C)
XQP1 collp rfp emitp gnd npn13G2 Nx=1
XQP2 collp rfp emitp gnd npn13G2 Nx=1
XQP3 collp rfp emitp gnd npn13G2 Nx=1
XQP4 collp rfp emitp gnd npn13G2 Nx=1
XQN1 colln rfn emitn gnd npn13G2 Nx=1
XQN2 colln rfn emitn gnd npn13G2 Nx=1
XQN3 colln rfn emitn gnd npn13G2 Nx=1
XQN4 colln rfn emitn gnd npn13G2 Nx=1

* pair degeneration, Re shunted by Ce
* 24 ohm against re = 13 ohm at 2 mA, of which 2.40 ohm is drawn emitter metal, so each resistor is
* 21.6 ohm; 0.83 pF puts the zero at 8 GHz and the pole near 23 GHz
XREp emitp tail gnd rppd w=16u l=1.06u
XREn emitn tail gnd rppd w=16u l=1.06u
XCEp emitp tail cap_cmim w=23.5u l=23.5u
XCEn emitn tail cap_cmim w=23.5u l=23.5u

* tail sink, 4 mA
* gm/ID 15 at L 0.45u: 1.46 A/m and Vdsat 0.14 V, so 4 mA needs about 2.8 mm; it keeps 0.25 V at 3.0 V.
* 112 fingers of 25 um keep each source finger's Metal1 under the kit's current density limit.
XMT tail vtail gnd gnd sg13_hv_nmos w=2800u l=0.5u ng=112 as=476p ad=476p ps=2912u pd=2912u

* The layout adds a dummy unit at each end of every quad row and of the pair row, with collector,
* base and emitter on gnd, so LVS drops them and they are not listed here.

.ends gilbert
