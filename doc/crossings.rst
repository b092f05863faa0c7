Crossing corners
================

Each block's short benches ran once, outside CI, at the corners that the operating ranges allow
beyond tt, slow and fast. The command was ``make crossings`` on revision edfa36c, which runs
``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 2`` for every bench below and
writes the logs to ``build/crossings/``. Every figure is from the schematic, with the core from
its extracted layout. With ``--samples 2`` each bench also ran two mismatch samples; the offset
rows give the worse of the two, the others the nominal figure.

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

.. list-table:: Figures
   :header-rows: 1

   * - Row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs_passives
     - ff_wcs_passives
   * - startup (at most 5 %)
     - 0.043
     - 0.0006
     - 0.0008
     - 0.0017
     - 0.062
   * - stability (at least 45 deg)
     - 87.6
     - 78.8
     - 74.8
     - 78.5
     - 84.6
   * - psrr_50m (at least 30 dB)
     - 31.5
     - 30.9
     - 32.7
     - 31.3
     - 32.7
   * - noise (at most 1 mV)
     - 0.220
     - 0.233
     - 0.187
     - 0.211
     - 0.193
   * - vce_max (at most 1.5 V, at 3.6 V)
     - 1.417
     - 1.378
     - 1.378
     - 1.420
     - 1.380
   * - pair_vcb_cold (at least 0 V, at 3.0 V, -20 C)
     - 0.144
     - 0.149
     - 0.149
     - 0.150
     - 0.143
   * - correlation (at least 0.9)
     - 0.9994
     - 0.9995
     - 0.9994
     - 0.9997
     - 0.9989
   * - correlation_lag (at most 10 ps)
     - 4
     - 2.5
     - 2
     - 3.5
     - 2
   * - offset_calibrated (at most 3 mV)
     - 0.68
     - 0.97
     - 0.89
     - 0.73
     - 0.27
   * - DAC LSB (mV)
     - 1.73
     - 1.86
     - 1.31
     - 1.54
     - 1.55
   * - vcc_good rising (2.75 to 3.0 V), run X
     - 2.913
     - 2.877
     - 2.875
     - 2.919
     - 2.865
   * - vcc_good falling (at least 2.7 V), run X
     - 2.843
     - 2.814
     - 2.806
     - 2.850
     - 2.794
   * - vddd flag rising (0.6 to 1.0 V), run X
     - 0.848
     - 0.691
     - 0.765
     - 0.994
     - 0.648

Every row holds at every crossing. The headroom bench sets vcc and temperature itself (3.6 V at
-20 and 85 C, and 3.0 V at -20 C for pair_vcb_cold), so its crossing figures differ only in the
devices, and ff_hot_low and ff_cold_high give the same values.

Three findings need attention:

- The vcc_good trip spread with mismatch on edfa36c: two samples at ss_hot_low rose at 2.829 and
  2.939 V, and 20 samples at tt gave a sigma of 75 mV. Run X is the redesigned comparison
  (doc/failures.rst), whose two samples stay within 15 mV of the nominal trip at every crossing
  (2.864 to 2.928 V rising, 2.793 to 2.859 V falling); 20 samples at tt give a sigma of 24 mV
  (rows vcc_good_rise_mismatch and vcc_good_fall_mismatch).
- The DAC step follows the PTAT tail, so its span falls to 41.4 mV either side at -20 C
  (ff_cold_high) and rises to 59 mV at 85 C. The quad's offset scales the same way, but the span
  at -20 C is below the 45 mV aimed at.
- The vddd flag rises at 0.994 V with ss transistors and bcs resistors, 86 mV under the 1.08 V
  minimum of vddd.

On edfa36c, one of the two trips mismatch samples at ff_hot_low and at ss_bcs_passives stopped on
"timestep too small" in a vcc_good comparison HBT as vcc fell through about 1.2 V, which is the
self-heating model's stall at near-zero current. The bias HBTs now run without self-heating, and
every sample of run X finished.

Run X is ``signoff sim crossings/crossings.toml trips --corner CORNER --samples 2`` at each of the
five corners, on the circuit of revision cdc7a0c, which replaced the vcc_good comparison; the
other benches were not run again on it.
