* RF and template ports

.subckt ports rf tmpl rfp rfn lop lon vbrf vblo gnd

* RF termination and coupling
* 2 pF against 100 ohm puts the coupling corner at 0.8 GHz
XRTrf rf gnd gnd rppd w=10u l=1.67u  $ 50 ohm termination
XCCrf rf rfp cap_cmim w=36.5u l=36.5u
XRBrfp vbrf rfp gnd rppd w=1u l=4u  $ 1 kohm base feed, 5 mV drop at 5 uA of base current
XRBrfn vbrf rfn gnd rppd w=1u l=4u
XCGrfn rfn gnd cap_cmim w=82u l=82u  $ 10 pF, 5 ohm at 3.1 GHz, holds rfn at AC ground

* template termination and coupling, a copy of the RF side
XRTlo tmpl gnd gnd rppd w=10u l=1.67u
XCClo tmpl lop cap_cmim w=36.5u l=36.5u
XRBlop vblo lop gnd rppd w=1u l=4u
XRBlon vblo lon gnd rppd w=1u l=4u
XCGlon lon gnd cap_cmim w=82u l=82u
XCDlop lop gnd cap_cmim w=8.2u l=8.2u  $ 100 fF delays the template by about 1.9 ps to meet the RF path, which lagged it by 4.9 ps at 3.5 GHz (gain, tt)

* estimated wire loads
Cwire_rfp rfp gnd 15f
Cwire_lop lop gnd 15f

.ends ports
