Crossing corners
================

Each block's short benches ran once, outside CI, at the corners that the operating ranges allow
beyond tt, slow and fast. The command was ``make crossings`` on revision 3e209f5, the circuit that
run K signs off, which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples
2`` for the startup, trips, stability, psrr, noise, headroom, corr, offset and gain benches, writes
the logs to ``build/crossings/``, and writes the table below from them (``python3 -m
amacorrelator.crossings``). Every figure is from the schematic, with the core from its extracted
layout. With ``--samples 2`` a bench with sample rows also ran two mismatch samples, and each
figure is the one nearest its limit, as signoff prints it.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Transistors
     - res, cap
     - hbt
     - vcc
     - Temperature
   * - ss_hot_low
     - ss
     - wcs
     - wcs
     - 3.0 V
     - 85 C
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 3.0 V
     - 85 C
   * - ff_cold_high
     - ff
     - bcs
     - bcs
     - 3.6 V
     - -20 C
   * - ss_bcs_passives
     - ss
     - bcs
     - wcs
     - 3.3 V
     - 27 C
   * - ff_wcs_passives
     - ff
     - wcs
     - bcs
     - 3.3 V
     - 27 C

.. figures begin, written by python3 -m amacorrelator.crossings

.. list-table:: Figures
   :header-rows: 1

   * - Row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs_passives
     - ff_wcs_passives
   * - startup (at most 5, pct)
     - 0.01458
     - 0.0003764
     - 0.0001527
     - 0.0006834
     - 0.01255
   * - first_decision_settling (at most 0.15, mV)
     - 0.07594
     - 0.0008092
     - 0.0004293
     - 0.0007852
     - 0.02156
   * - vcc_good_rise (at least 2.75, at most 3, V)
     - 2.913
     - 2.877
     - 2.875
     - 2.919
     - 2.865
   * - vcc_good_fall (at least 2.7, V)
     - 2.843
     - 2.814
     - 2.806
     - 2.85
     - 2.794
   * - vcc_good_hysteresis (at least 20, mV)
     - 70.37
     - 62.96
     - 68.66
     - 68.77
     - 70.54
   * - vcc_good_rise_mismatch (at least 2.75, at most 3, V)
     - 2.914
     - 2.878
     - 2.87
     - 2.918
     - 2.862
   * - vcc_good_fall_mismatch (at least 2.7, V)
     - 2.841
     - 2.812
     - 2.802
     - 2.849
     - 2.791
   * - por_rise (at least 0.6, at most 1, V)
     - 0.8484
     - 0.6907
     - 0.7652
     - 0.9943
     - 0.6476
   * - por_rise_late (at least 0.6, at most 1, V)
     - 0.8479
     - 0.6905
     - 0.7652
     - 0.9946
     - 0.6471
   * - por_hysteresis (at least 5, mV)
     - 18.15
     - 13.55
     - 14.18
     - 21.22
     - 12.67
   * - stability (at least 45, deg)
     - 90.98
     - 84.66
     - 79.9
     - 84.05
     - 87.22
   * - psrr_50m (at least 30, dB)
     - 41.03
     - 38.89
     - 40.5
     - 39.44
     - 42.61
   * - noise (at most 1, mV)
     - 0.2094
     - 0.2247
     - 0.1806
     - 0.2035
     - 0.1839
   * - vce_max (at most 1.5, V)
     - 1.491
     - 1.416
     - 1.416
     - 1.545 (missed)
     - 1.372
   * - pair_vcb_cold (at least 0, V)
     - 0.1327
     - 0.1381
     - 0.1381
     - 0.1384
     - 0.1317
   * - correlation (at least 0.9)
     - 0.9997
     - 0.9997
     - 0.9996
     - 0.9998
     - 0.9994
   * - correlation_lag (at most 10, ps)
     - 2.5
     - 2
     - 0.5
     - 2
     - 0.5
   * - correlation_point_error (at most 0.25)
     - 0.0273
     - 0.0248
     - 0.0268
     - 0.0184
     - 0.0461
   * - offset_calibrated (at most 3, mV)
     - 0.5609
     - 1.613
     - 0.3874
     - 0.7994
     - 0.9944
   * - offset_pre_trim (at most 48, mV)
     - 57.85 (missed)
     - 56.92 (missed)
     - 44.66
     - 51.58 (missed)
     - 50.3 (missed)
   * - gain_6g85 (at least 10, dB)
     - 14.71
     - 13.39
     - 15.55
     - 13.13
     - 17.11
   * - gain_flatness (at most 3, dB)
     - 0.3498
     - 0.2517
     - 0.2439
     - 0.103
     - 0.396
   * - rf_template_lag (at most 5, ps)
     - 3.825
     - 3.382
     - 2.575
     - 3.792
     - 1.815

.. figures end

Two rows miss at a crossing:

- vce_max reaches 1.545 V at ss_bcs_passives (ss transistors, bcs resistors and capacitors, wcs
  HBTs), at the rising en edge after 5.8 us low, with 3.6 V and -20 C, against the
  specification's 1.5 V. It is the Vbe / R cell's QV, whose collector overshoots after en now that
  its pole capacitor is 1 pF for the faster start-up; bcs capacitors make that pole smaller still.
  The same edge reads 1.491 V at the slow corner in run K. The row stays met at tt, slow and fast,
  and the crossing is listed in ``signoff/pending`` (vbe_cell_edge_vce) until the cell's collector
  is clamped or cascoded.
- The stretch row offset_pre_trim (48 mV, printed and gating nothing) reads 50 to 58 mV on the
  worse of two samples at four crossings. The trim span covers it, and offset_calibrated holds at
  every crossing.

Every other row holds at every crossing, the first decision's settling and the RF-to-template lag
among them. The headroom bench sets vcc and temperature itself (3.6 V at -20 and 85 C, and 3.0 V
at -20 C for pair_vcb_cold), so its crossing figures differ only in the devices.
