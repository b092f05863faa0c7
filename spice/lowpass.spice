* Balanced MFB low-pass
.subckt lowpass inp inn ref out sumn sump gnd

* inverting half, returned to out
* The input and feedback resistors carry the loads' DC level, about 2.2 V above ref, so their ratio
* mismatch is an offset that does not scale with the PTAT DAC; 2 um wide units gave 5.8 mV sigma at out.
XRinn inp node_n gnd rppd w=12u l=193.9u b=0  $ 4.2 kohm at 260 ohm/sq; with 10.5k sets 0.15 mA from the loads; 2327 um2, 0.031% sigma
XRsumn node_n sumn gnd rppd w=2u l=38.4u b=0  $ 5.0 kohm
XRfbn node_n out gnd rppd w=12u l=484.3u b=0  $ 10.5 kohm, H(0) = 10.5k / 4.2k = 2.5; 5812 um2, 0.020% sigma
XCgndn_a node_n gnd cap_cmim w=50.1u l=50.1u  $ 2 x 3.78 pF at 1.5 fF/um2, trimmed for the op-amp's finite bandwidth and the resistors' own 0.37 pF
XCgndn_b node_n gnd cap_cmim w=50.1u l=50.1u
XCfbn sumn out cap_cmim w=34.6u l=34.6u  $ 1.80 pF, 5.1 MHz and Q 0.59 with the above, -3 dB at 4.1 MHz

* matching half, returned to ref
XRinp inn node_p gnd rppd w=12u l=193.9u b=0
XRsump node_p sump gnd rppd w=2u l=38.4u b=0
XRfbp node_p ref gnd rppd w=12u l=484.3u b=0
XCgndp_a node_p gnd cap_cmim w=50.1u l=50.1u
XCgndp_b node_p gnd cap_cmim w=50.1u l=50.1u
XCfbp sump ref cap_cmim w=34.6u l=34.6u

* estimated wire loads
Cwire_sumn sumn gnd 5f
Cwire_sump sump gnd 5f
.ends lowpass
