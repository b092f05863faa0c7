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
   * - vcc_good rising (2.75 to 3.0 V)
     - 2.929
     - 2.891
     - 2.890
     - 2.938
     - 2.879
   * - vcc_good falling (at least 2.7 V)
     - 2.872
     - 2.843
     - 2.828
     - 2.876
     - 2.820
   * - vddd flag rising (0.6 to 1.0 V)
     - 0.848
     - 0.692
     - 0.765
     - 0.994
     - 0.648

Every row holds at every crossing. The headroom bench sets vcc and temperature itself (3.6 V at
-20 and 85 C, and 3.0 V at -20 C for pair_vcb_cold), so its crossing figures differ only in the
devices, and ff_hot_low and ff_cold_high give the same values.

Three findings need attention:

- The vcc_good trip spreads with mismatch. Two samples at ss_hot_low rose at 2.829 and 2.939 V
  (sigma about 63 mV from the pair of samples), and two at ff_wcs_passives at 2.791 and 2.881 V.
  A die whose trip rises above 3.0 V never releases its SAR at the slow corner's 3.0 V. The trip's
  mismatch has not been run over 20 samples; signoff/pending lists it.
- The DAC step follows the PTAT tail, so its span falls to 41.4 mV either side at -20 C
  (ff_cold_high) and rises to 59 mV at 85 C. The quad's offset scales the same way, but the span
  at -20 C is below the 45 mV aimed at.
- The vddd flag rises at 0.994 V with ss transistors and bcs resistors, 86 mV under the 1.08 V
  minimum of vddd.

In the trips bench, one of the two mismatch samples at ff_hot_low and at ss_bcs_passives stopped on
"timestep too small" in a vcc_good comparison HBT as vcc fell through about 1.2 V, which is the
self-heating model's stall at near-zero current; the nominal runs finished.
