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

.. figures begin, written by python3 -m amacorrelator.crossings

.. figures end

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
