Design review findings
======================

The plan was reviewed before design work by working concrete cases through it. The table keeps
each finding, its fix in this design, and the test or run that covers it. Figures come from the
schematic runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pair Vce above 1.5 V at 3.6 V and 85 C, with the pair collectors following the template
     - serious
     - Pair bases at Vbe + 0.30 + 0.8 (vcc - 3.0) from the bias block (divider with a flat-current
       offset, 0.8 slope held by a long-channel sink). Loads raised to 250 ohm and quad bases set
       0.85 V below vcc, because the less degenerated quad's emitters swing about 0.3 V with a
       -15 dBm echo.
     - Row vce_max from benches/headroom.sp, a transient with template pulses and a -15 dBm echo
       that reads every HBT, at 3.6 V, -20 and 85 C, every corner
   * - 2
     - 16 LSB step not settled within one trial at the slow corner
     - serious
     - Lowpass Q of 0.58 at 5 MHz in rppd and cmim, comparator deciding on the falling clock edge
       before each trial ends, W = 10
     - Rows cal_time and calibrated_offset; benches/calib.sp prints out - ref at every decision
   * - 3
     - Fixed half-LSB cell leaves the search up to one LSB low
     - serious
     - Half-LSB cell on during the search only (rtl/sar.sv drives half until done)
     - tb/sar_tb.sv known answers (+10.0 mV ends on code 25 at -0.64 mV), tests/test_search.py,
       row offset_calibrated
   * - 4
     - NMOS pair with a PMOS mirror cannot drive an NMOS second stage at 0.6 V
     - serious
     - Folded-cascode first stage referred to ground, NMOS common-source second stage with a
       vcc-referred load
     - Rows stability, psrr_50m and calibrated_offset
   * - 5
     - Pre-trim offset against the DAC range with four units per quad device
     - moderate
     - Sixteen separate units per quad device, quad emitter resistors of 19 um2, DAC current from
       the bias block's flat current in rppd
     - Rows offset_calibrated and offset_pre_trim over 20 seeds a corner
   * - 6
     - Comparator input devices of 190 um2 not loaded anywhere
     - moderate
     - Preamplifier pair of 96 um x 4 um per side; the real comparator loads out in the stability,
       calib and offset benches
     - Comparator threshold in benches of the offset command, row stability
   * - 7
     - Ce lead of the RF pair not copied on the template side
     - moderate
     - The quad's emitter resistors are shunted by 0.83 pF, which gives the template path the same
       zero at 8 GHz without the 3:1 low-frequency loss of a passive lead in the port
     - Row gain_flatness; benches/gain.sp prints the RF-to-template phase at each frequency
   * - 8
     - Output noise missing from the residual
     - moderate
     - The offset command's search draws noise at every decision, sized by a .noise run of the
       same sample
     - Row offset_calibrated
   * - 9
     - en strapped high during a slow vcc ramp runs the search with the analog blocks off
     - moderate
     - SAR held in reset until en and vcc_good, which the bias block shifts down to vddd
     - tb/sar_tb.sv late vcc_good case; make ramp
   * - 10
     - Limiter knee too narrow to hold over temperature
     - moderate
     - Limiter passes 0.4 to 0.8 V and clamps near 0.75 vddd through a replica; identical limiter
       on ref
     - Comparator threshold through the limiters in the offset command
   * - 11
     - Correlation benches without the multiplier's real loads
     - minor
     - benches/sweep.sp and benches/corr.sp run the channel without the SAR, with DAC, lowpass,
       op-amp and comparator attached
     - Rows correlation_sweep and correlation
   * - 12
     - 50 ps lag window lets an inverted sweep match a side lobe
     - minor
     - Lags within 20 ps
     - tests/test_measure.py swapped-sign case (-0.63)

Second review
-------------

A second review read the built netlists, ran short benches at one corner each, and read the plan's
sections on power-down, power-up, temperature and the core layout. Its findings and those of the
separate review of the plan's cases (marked P1 to P5) are kept here with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13, P1
     - With en low at 3.6 V and 85 C the pair's Vce reached 2.06 V (2.15 V after the edge), vbrf
       floated at 1.60 V, vblo rose to vcc, and QB's emitter-base junction was reverse-biased by
       1.68 V; at the next enable the pair carried over 0.2 mA at about 2 V
     - serious
     - With en low the bias block pulls vbrf and vblo to vcc and lets the tail decay on its own
       mirror through a 10 kohm gate resistor, so every HBT node sits within a small-current Vbe of
       vcc (largest off-state Vce 1.11 V) and no junction is reverse-biased
     - Row vce_max, whose bench (benches/headroom.sp) now runs en low for 5.8 us, both en edges and
       operation at 3.6 V, -20 and 85 C, and takes the largest of all phases
   * - 14, 15, P2
     - A code found at 27 C left up to -6.84 mV at 85 C; a PTAT DAC alone mis-scales the lowpass
       ratio error and the op-amp offset by 1 - T / Tcal
     - serious
     - DAC current from the PTAT core like the tail; lowpass input and feedback resistors of
       12 um width and an op-amp input pair of 225 um x 3 um, which cut the flat terms; a
       recalibration request (recal) that reruns the search with the bias kept on
     - Held-code bench (amacorrelator/held.py), project rows held_offset and held_supply over 20
       seeds at tt (2.75 mV worst over -20 to 85 C in run D; 3.59 mV at 85 C on one sample in run E,
       after the bias HBTs lost their self-heating, so held_offset is listed and recal is asked for
       after a 40 C rise; 2.16 mV over 3.0 to 3.6 V); tb/sar_tb.sv recalibration cases. The
       op-amp's offset (5.3 mV sigma at out) still exceeds the 1.5 mV aimed at, because a larger
       pair cut supply rejection to 18 dB
   * - 16, P3
     - vcc_good tripped at 2.05 to 2.25 V with no hysteresis, so a tied-high en searched at 2.4 to
       2.7 V; with vddd rising last, reset was never asserted
     - serious
     - vcc_good from a bandgap comparison of a divided vcc (rising 2.88 to 2.90 V, falling 2.81 to
       2.82 V at 20 mV/us), with sixteen HBT instances a side and large current copies against
       mismatch (24 mV sigma), deglitched over three clock cycles in the SAR, held code kept through
       a vcc dip after done; a power-on reset on vddd (spice/por.spice) holds the SAR in reset
     - Trips bench (benches/trips.sp) and project rows vcc_good_rise, vcc_good_fall, por_rise,
       por_rise_late and their hysteresis at three corners, vcc_good_rise_mismatch and
       vcc_good_fall_mismatch over 20 samples at tt; tb/sar_tb.sv flag sequences; make ramp in both
       supply orders
   * - 17
     - With en tied high the search runs at the trip voltage, which leaves about 3.3 mV at 3.6 V
     - serious
     - The port table asks that en rises after both supplies have settled, and the supply step
       after which recal must be used is stated
     - Port table in the README; make ramp records
   * - 18
     - 1.1 ohm of unmatched emitter Metal1 is about 14 mV at out and invisible to capacitance-only
       extraction
     - serious
     - layout/gilbert.py draws all six emitter trunks with one function (2.667 squares of Metal4,
       equal vias) and prints their squares
     - make layout output, layout/test_gilbert.py, signoff/core.toml lvs
   * - 19, P4
     - Any swap of two code lines passed calib, because nominal devices end on code 31 or 32
     - moderate
     - calib pulls 27 uA from outn through a bench resistor (+16 mV at tt), so the search ends near
       code 21, and prints the code that a line through its own six trial levels predicts
     - Rows cal_time, calibrated_offset and project row calib_code; planted fault
       tests/faults/swapped_code_lines.patch
   * - 20
     - Estimated wire loads were ideal capacitors inside spice/gilbert.spice, on which LVS fails
     - moderate
     - The drawn core's schematic holds no ideal element, and gilbert is simulated from its
       extracted layout in both configurations
     - signoff/core.toml lvs
   * - 21, P5
     - ref sinks 0.10 to 0.22 mA, more with en low, and an unstated source impedance moves the pin
     - moderate
     - The port table gives the sink current in every state and 50 ohm as the largest source
       impedance; every bench drives ref through 50 ohm, and out is read against the pin
     - Rows psrr_50m and calibrated_offset at 50 ohm
   * - 22
     - The sweep reader accepted a truncated sweep, a flipped value and a garbled delay; a seventh
       sweep scored 0.990 against the fifth's ideal; sweep.sp reused one measure name
     - moderate
     - The reader checks each shape's delays against the deck's grid, each delay has its own
       measure name, and the lag and the largest point error are printed and bounded
     - tests/test_sweep.py and tests/test_measure.py mutation cases; project rows correlation_lag,
       correlation_sweep_lag and correlation_point_error
   * - 23
     - Comparator threshold sigma 0.67 mV at fast against 0.6 mV
     - minor
     - Sampling one device group at a time put the latch stage first, not the rppd loads; three
       recorded attempts on the latch and preamplifier pairs reached 0.595 mV at best but moved the
       threshold through kickback, so the row stays listed with a second preamplifier stage next
     - Comparator threshold in the offset command; signoff/pending
