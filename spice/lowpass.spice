* Balanced MFB low-pass
.subckt lowpass inp inn ref out sumn sump gnd

* inverting half, returned to out
XRinn inp node_n gnd rppd w=2u l=32.25u b=0  $ 4.2 kohm at 260 ohm/sq; with 10.5k sets 0.15 mA from the loads
XRsumn node_n sumn gnd rppd w=2u l=38.4u b=0  $ 5.0 kohm
XRfbn node_n out gnd rppd w=2u l=80.9u b=0  $ 10.5 kohm, H(0) = 10.5k / 4.2k = 2.5
XCgndn_a node_n gnd cap_cmim w=51.3u l=51.3u  $ 2 x 3.96 pF at 1.5 fF/um2, trimmed for the op-amp's finite bandwidth
XCgndn_b node_n gnd cap_cmim w=51.3u l=51.3u
XCfbn sumn out cap_cmim w=34.6u l=34.6u  $ 1.80 pF, 5 MHz and Q 0.58 with the above

* matching half, returned to ref
XRinp inn node_p gnd rppd w=2u l=32.25u b=0
XRsump node_p sump gnd rppd w=2u l=38.4u b=0
XRfbp node_p ref gnd rppd w=2u l=80.9u b=0
XCgndp_a node_p gnd cap_cmim w=51.3u l=51.3u
XCgndp_b node_p gnd cap_cmim w=51.3u l=51.3u
XCfbp sump ref cap_cmim w=34.6u l=34.6u

* estimated wire loads
Cwire_sumn sumn gnd 5f
Cwire_sump sump gnd 5f
.ends lowpass
