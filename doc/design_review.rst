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
