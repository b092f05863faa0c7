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
       12 um width; an op-amp input pair of 100 um x 2 um with 52 um x 4 um folding sources (a
       225 um x 3 um pair, tried earlier, cut supply rejection to 18 dB and was not kept); a
       recalibration request (recal) that reruns the search with the bias kept on
     - Held-code bench (amacorrelator/held.py), project rows held_offset and held_supply over 20
       seeds at tt (2.75 mV worst over -20 to 85 C in run D; 3.59 mV at 85 C on one sample in run E,
       after the bias HBTs lost their self-heating, so held_offset is listed and recal is asked for
       after a 40 C rise; 2.16 mV over 3.0 to 3.6 V); tb/sar_tb.sv recalibration cases. The
       op-amp's offset (about 4.4 mV sigma at out with the 100 um x 2 um pair, 5.3 mV before)
       still exceeds the 1.5 mV aimed at; see findings 26 and 27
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
       attempts on the latch and preamplifier pairs reached 0.595 mV at best but moved the
       threshold through kickback. A second preamplifier stage with hold capacitors on both stages
       gives a gain of 37 to 45 ahead of the latch: 0.30, 0.29 and 0.33 mV sigma at tt, slow and
       fast over 20 seeds, with the nominal threshold within 0.05 mV of the old circuit's
     - Comparator threshold in the offset command (0.29, 0.28 and 0.32 mV sigma at tt, slow and fast
       over the offset bench's 20 samples in
       run H); row offset_calibrated

Third review
------------

A third review ran the psrr bench and decks of its own at tt, slow and fast, measured the drawn
core's GDS (connectivity, sheet and via resistance, current density), ran the core's sign-off and
35 single-line mutations of the model, logic and flow code, and read the plan's changed sections.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Supply rejection 31.6 dB at fast, set by the op-amp's bias current: ripple on the source and
       gate of the bias block's current copy cancels only in part and moves the 0.5 mA of the
       op-amp's load
     - serious
     - 6 pF from the bias block's flat_gate to vcc, so the copy's gate follows its source; the
       op-amp's supply filter raised to 600 ohm and 66 pF; project row psrr_vddd_50m for ripple on
       the logic rail
     - Rows psrr_50m (39.33, 40.94 and 42.06 dB at fast, tt and slow, run H) and psrr_vddd_50m (68.3
       to 92.5 dB, run H); psrr over 20 samples at fast,
       outside CI: 38.76 to 39.93 dB, sigma 0.30 dB
   * - 25
     - A plain 10 pF on the op-amp's bias node, fed by 10 uA, rises in about 0.9 us after en, while
       the first trial decides 0.74 us after en
     - serious
     - The capacitor sits on flat_gate, which the bias block's own diodes drive, not on the
       op-amp's 10 uA node, so the op-amp's bias is within 1 % about 0.5 us after en at slow
     - Row startup, which reads the op-amp's mirror copy too (0.12 % worst, run H); rows cal_time
       and
       calibrated_offset
   * - 26
     - held_offset 3.59 mV at 85 C: the op-amp's flat offset (5.3 mV sigma at out) is trimmed by a
       PTAT DAC and leaves -0.195 of it at 85 C
     - serious
     - Folding sources 52 um x 4 um on their own diode, input pair 100 um x 2 um; the op-amp's
       offset fell to about 4.4 mV sigma at out, not the 1.5 mV aimed at, because every longer
       mirror slowed the mirror pole and cost 5 to 7 dB of supply rejection (attempts in the README)
     - Row held_offset (2.75 mV worst of 20 samples at tt in run H, met; 3.22 mV with the op-amp
       alone changed); make held_cross found the code at -20 C and read it at 85 C (3.46 mV
       worst, 3 of 19 samples beyond 3 mV), and the reverse (2.51 mV worst), which set the
       datasheet's recalibration rule
   * - 27
     - The held-code bench added the template's DC product found at 27 C and 3.3 V to reads at other
       temperatures and supplies
     - serious
     - Every held read runs with the template, averaged over one template period, starting from
       the found read's node voltages; held_supply adds vddd at 1.08 and 1.32 V
     - Rows held_offset and held_supply (2.02 mV worst in run H); tests/test_held.py
   * - 28
     - Trim span of +-36 mV at slow and +-53 mV at fast against a pre-trim sigma guessed from 20
       samples: 3.9 to 4.1 sigma, about 2.7 at the sigma's 95 % bound
     - moderate
     - idac mirrored into nineteen reference units (LSB 2.1 to 3.1 mV), so the span is +-66.5 mV
       at slow and +-96.0 mV at fast against a 200-sample sigma of 13.5 and 20.9 mV (4.93 and 4.59
       sigma, no sample out of range)
     - make yield and doc/yield.rst; rows offset_calibrated and offset_pre_trim
   * - 29
     - A DAC unit had Vds 0.30 V against Vdsat 0.33 V at slow, so its current followed vddd
       (0.46 mV at out at code 8 over 1.08 to 1.32 V)
     - moderate
     - Switch gates on a 2.3 V rail made from idac inside the DAC, through level shifters, so every
       unit keeps at least 0.9 V above Vdsat at slow and the same vddd step moves out by under 1 nV
     - Row held_supply with vddd steps; project row dac_weight_error (0.065 LSB worst in run H);
       spice/dac.spice
       sizing comments
   * - 30
     - colln was drawn as two Metal2 pieces joined through the pair's 0.8 um collector track, 15.2
       ohm between the QB resistor feet against 0.83 ohm for QA, so the template-only DC at the
       loads moved by 2.6 to 6.6 mV at out with the template's frequency and level
     - serious
     - A 6 um Metal4 bridge under Cq joins the two colln pieces through 3 um Metal3 links, 1.88 ohm
       foot to foot (0.45 ohm for collp)
     - ``make layout`` prints both bus resistances; layout/test_gilbert.py bounds colln's; LVS
       cannot see the split, extraction shows it only as capacitance
   * - 31
     - Tail return at 3.6 mA/um of Metal1 at fast (limit 1), loads at 0.51 mA a Via2 (limit 0.4)
       and 2.63 mA/um of Metal2, spine, tail drops, vcc bar and colln track near the limit
     - serious
     - gnd bar 4 um, tail drops 2.5 um, pair collector tracks 1.4 um, load pads 3.17 um with 24
       Via2 cuts, load spines 2 um, vcc bar 3.5 um; the worst wire is now the load spine at 77 % of
       the SG13G2 process specification's limit (section 2.15)
     - ``make layout`` prints every listed wire's current at the fast corner against its limit and
       stops on any wire above it; layout/test_gilbert.py
   * - 32
     - 2.5 to 3.4 ohm of emitter metal in series with Rq and Re, invisible to capacitance-only
       extraction, cost 1.3 dB at 10 GHz at tt and 1.8 dB at fast
     - serious
     - Emitter stubs as wide as the landing pad (12 Via3 and 8 Via4 cuts a unit), quad spines
       3.2 um; the script solves each path from the kit's ITF figures (QA 2.23, QB 2.30, emitp
       2.395, emitn 2.393 ohm) and Rq and Re are shortened by that amount (l 1.06 and 1.055 um)
     - Bench core_metal in signoff/core.toml with project rows core_metal_gain_6g85 and
       core_metal_flatness, which put the printed metal in series with each resistor and capacitor
       of the extracted core (14.27, 14.44 and 12.57 dB and spreads of 0.83, 2.14 and 0.33 dB at tt,
       slow and fast in run H)
   * - 33
     - No HBT unit's substrate ring was contacted; the nearest tie was 48 to 202 um away
     - serious
     - Both sides of every unit's ring are contacted, joined to the next unit's and strapped on
       Metal1 to Metal2 ground shields above and below every row, the pair's included
     - signoff/core.toml drc and lvs
   * - 34
     - The pair's row p n p n | n p n p had second moments of 464 and 208 um2, emitp took the
       jumper at the axis (3.44 against 2.80 ohm), and rfp and rfn left 66.8 um apart
     - moderate
     - Row p n n p | n p p n (equal second moments, 336 um2), tracks that no longer cross, emitp's
       longer spine drawn 3.6 um wide to match emitn's 3 um one, rfp and rfn pins side by side at
       the axis (base metal 1.33 and 1.38 ohm)
     - layout/test_gilbert.py (centroids, second moments, pins, paths equal within 0.02 ohm);
       ``make layout`` prints each path
   * - 35
     - The logic bench's dice come from constants typed in from an earlier run, and a sign slip
       that sends all 64 dice to code 0 passed every test; model.measure(), logic.main() and the
       tracking record were untested, so 24 of 35 mutations survived
     - moderate
     - The README says the dice are a fixed stimulus; the synthesis deletes the last netlist first;
       the model bench fails when more than 5 of 500 sweeps are lost
     - tests/test_model_bench.py (measure() on canned deck logs, dice spread and half step,
       baseband scale, 3.75 ps step and 0.562 mm resolution, a record with 5 mV of offset, the
       trim grid, lost sweeps) and tests/test_logic_main.py (main() on stand-in tools); each of the
       14 mutations named in the finding was applied to a copy and fails these tests
   * - 36
     - The calibration rows ran the SAR's RTL in d_cosim, while the row asks for the whole
       circuit on transistors
     - serious
     - The calib bench runs ``channel_cells``, with the SAR as its cell netlist on the kit's
       transistors; d_cosim stays in ``channel`` for the supply ramps, which no locked row reads
     - Rows cal_time, calibrated_offset and calib_code (cal_time 1.76 to 1.81 us, calibrated_offset
       0.40 to 1.47 mV, calib_code 0, run H)
   * - 37
     - CI took 58 minutes (333 CPU minutes on a loaded machine) against the 30 aimed at, and the
       swapped-code-lines fault reran the longest bench at every corner
     - moderate
     - The offset decks run in one ngspice process a sample, with shorter windows and a threshold
       bisection (119 to 35 CPU minutes); the crossed-code-lines fault is aimed at the 25 s DAC
       weight bench. The calib rows on the SAR's cells and the held reads with the template add
       time, so run H took 39 minutes and run I 34, and ci_time stays listed
     - .ci/run time; signoff/pending row ci_time; the README's CPU table

Fourth review
-------------

A fourth review read a clean-clone CI run of revision eae42c7, ran decks of its own on that run's
extracted core (start-up at slow, the core bench with the emitter metal, pre-trim operating points
one device group at a time), solved the drawn core's nets on its GDS shapes, ran 34 mutations of
the measurement code, and read the plan's changed sections. Figures below are from run K unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - At slow the first trial decided 0.79 us after en on an output still 4.5 mV low, so 6 to 7 %
       of dice at slow would keep the wrong MSB; the offset search used settled levels and calib
       kept code 32 17 mV from ref
     - serious
     - The Vbe / R cell's pole capacitor halved to 1 pF and the op-amp's vbp and vbf run at 40 uA,
       so out settles before the earliest first decision (725 ns after en) without a longer wait.
       Trials 2 to 6 get windows of 5, 5, 4, 4 and 3 cycles (one cycle more in all), which halves
       their worst settling error at slow; 0.15 mV at every trial is out of reach inside the
       cal_time margin (signoff/pending row trial_settling)
     - Project rows first_decision_settling (startup bench) and trial_settling (trials bench);
       calib at slow with its bench resistor at 1.5 Mohm, the first trial about 1 mV above ref;
       cal_time
   * - 39
     - Flatness with the emitter metal 2.14 dB at slow, the tail at 2.6 mA there against 5.8 mA at
       fast, and the RF path lagging the template by 7.4 to 7.9 ps
     - serious
     - The tail's reference is cascoded at the tail's own Vds and sums PTAT and CTAT currents
       (3.40, 4.15 and 5.18 mA at slow, tt and fast); a 100 fF cmim on lop delays the template by
       about 1.9 ps
     - core_metal_flatness, now held to 1.5 dB; project row rf_template_lag (5 ps); gain_flatness,
       pair_vcb_cold, vce_max, power and held_offset rerun
   * - 40
     - held_offset passed at 2.75 mV on one seed set, while sets built from the measured terms
       failed 22 to 44 % of the time; the op-amp gave 4.8 mV rms at out
     - serious
     - Degenerated mirror (66 um x 0.5 um on 15 kohm with 2 pF across each resistor), folding
       sources on 7.5 kohm, pair 100 um x 2.5 um: 1.69 mV rms at out over 40 seeds and 2.30 mV over
       200 at tt, op-amp alone, with supply rejection and phase margin kept
     - Row held_offset (2.15 mV worst of 20); make held_yield over 100 samples (doc/yield.rst):
       2 of 100 dice over 3 mV at 85 C, listed in signoff/pending as held_yield_hot
   * - 41
     - The quad alone gives 18.7 mV sigma of pre-trim offset at fast, so a +-48 mV span at 4.5
       sigma would need about 4.3 times the quad's instances
     - serious
     - The span is set by yield, not by the specification's description of about +-48 mV, which
       this kit's HBT mismatch does not allow; the README and the datasheet say so
     - make yield on this revision (doc/yield.rst); locked dac_span waits for the drawn DAC
   * - 42
     - doc/crossings.rst dated from edfa36c, before the steering rail, the two-stage comparator and
       the op-amp's filters
     - moderate
     - make crossings rerun with the gain bench added; its table is written from the logs by
       ``python3 -m amacorrelator.crossings``
     - doc/crossings.rst
   * - 43
     - The tail's 56 source fingers of 0.16 um Metal1, 50 um long, carried 1.28 mA/um at fast
     - serious
     - Two halves of 56 fingers, 25 um each: 0.10 mA a finger, 64 % of the limit
     - make layout's solve, which stops on any wire above its limit
   * - 44
     - The report checked rows typed beside the drawing (collp 0.45 against 0.82 ohm on the GDS),
       and resistor lengths were kept in step by hand in three files
     - moderate
     - layout/metal.py solves every DC net on the drawn shapes; the lengths live in layout/parts.py,
       which the Makefile's PCells read and a test checks against the schematic
     - layout/test_gilbert.py, tests/test_core_metal.py (a hand-solved ladder of one unit stack and
       one spine)
   * - 45
     - The two 250 ohm loads were single rppd 12 um apart with no dummies
     - moderate
     - Two segments a load, ABBA, with a dummy at each end shorted on vcc; the metal in series with
       the two loads solves to 5.31 and 5.26 ohm
     - LVS; offset_pre_trim; make yield
   * - 46
     - The pair row's tracks did not swap at the axis: rfn 17.1 against rfp 13.7 fF, colln 99.2
       against collp 82.3 fF
     - minor
     - The pair's collector and base tracks cross at the axis and the colln bridge is 3 um: rfp 16.1
       and rfn 15.7 fF, collp 74.6 and colln 84.7 fF. colln keeps about 10 fF more, from the bridge
       and its outer bus, and rfp 1.1 ohm more base metal, from its jumper's vias
     - Extracted capacitances (listed in signoff/pending as core_track_balance)
   * - 47
     - 25 of 34 mutations of offset.py, held.py, core_metal.py, metal.py and datasheet.py survived
     - serious
     - Known-answer runs of the pre-trim, noise, threshold and held decks in ngspice on stand-in
       circuits; canned simulators that check every read's header, netlist and tones; main() of
       each command with offsets of either sign; core_metal's tones, netlist and metal; project row
       held_model_agreement (0.3 mV)
     - pytest; each listed mutation was applied by hand, outside CI, and failed a test
   * - 48
     - core_metal's deck writer turned ".endc" into "c", and the command benches ignored "no such
       command"
     - moderate
     - Only a final .end line is removed; kit.run fails on "no such command" and "Missing .endc"
     - tests/test_kit.py and tests/test_core_metal.py run ngspice on such decks
   * - 49
     - signoff/pending omitted tracking_spread and the stale crossings and ramp records, and its
       ci_time reason no longer held
     - moderate
     - tracking_spread met by a line fit through four samples a side; records rerun on this
       revision; ci_time reason rewritten from run K
     - signoff/pending, printed by CI
   * - 50
     - Documents gave 1.52 mV per code, held reads with the template quiet, run G for run H's table,
       two core areas, and "extracted core" for the trips and stability rows
     - minor
     - Text corrected; the datasheet's source column names the trips and stability circuits
     - README, datasheet
   * - 51
     - Once the DAC has its layout key the half-weight-bit fault would change nothing
     - serious
     - Not reached: the DAC is drawn in the next step, with its fault moved into its schematic and
       layout script alike
     - signoff/pending row dac_span (not built)
   * - 52
     - A code-32 calib case at every corner and an internal-template calibration would push CI past
       200 CPU minutes
     - serious
     - calib moves its existing bench resistor at slow instead of adding runs
     - The README's CPU table from run K
   * - 53
     - A slow tail of 3.4 mA with idac on the PTAT reference would raise the slow pre-trim sigma to
       about 15.4 mV and drop the span to about 4.3 sigma
     - serious
     - idac comes from the tail's PTAT and CTAT sources, with more PTAT than the tail, because the
       quad's offset term rises 1.60 times from slow to fast
     - make yield (doc/yield.rst)
   * - 54
     - The op-amp's groups (3.0, 2.1, 1.0 mV) added to 3.8 mV, not the 4.8 mV measured
     - serious
     - Groups taken again with 40 and 200 seeds: at 200 seeds mirror 1.01, pair 1.99, folding 0.33,
       mirror and folding resistors 0.32 and 0.31 mV add to the 2.30 mV of the whole op-amp
     - The README's group table; held_offset and held_yield
   * - 55
     - The internal-template mode would fall outside the power and headroom rows
     - serious
     - Not reached: the template generator comes after the offset chain is drawn; the faster
       start-up above stands in for a longer wait
     - cal_time
   * - 56
     - vce_max stated without its 5.8 us power-down, calibrated_offset without calib's pull on
       outn, and an earlier revision's ref current
     - serious
     - Pin tables and Power-up order give en's least low time; source columns name both
       conditions; ref's in-operation current withdrawn
     - README, Headroom
   * - 57
     - Sixteen Metal4 spaces of 0.235 um between the 3.2 um QB spines and the outer units' 1.85 um
       emitter stubs, under M4.e's 0.24 um, which the kit's deck did not mark
     - serious
     - Quad spines 3.19 um, 0.24 um from the stubs
     - layout/spaces.py in make layout (M1.e, M1.f, Mn.e, Mn.f with the kit's values) and its
       tests in layout/test_spaces.py
