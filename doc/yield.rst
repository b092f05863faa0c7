Trim range
==========

The offset DAC trims the channel's pre-trim offset at start-up. Its span, half of out at code 63
less out at code 0, must cover at least 4.5 sigma of the pre-trim offset at the slow and fast
corners, with sigma taken from 200 mismatch samples. A sigma from 20 samples is not enough: the
first 20 samples at slow gave 8.8 mV, the next nine groups of 20 gave 10.9 to 17.3 mV.

The DAC current is PTAT from the bias block, 39 uA at 27 C into idac. The DAC mirrors it into
nineteen reference units, so a unit carries 2.05 uA at 27 C, and the span follows the PTAT current
from slow (-20 C) to fast (85 C). A larger LSB also raises the half-LSB residual that the search
leaves, so the span is no wider than 4.5 sigma needs.

Running the check
-----------------

The check runs outside CI:

.. code-block:: sh

   make yield

It runs the offset bench's pre-trim deck alone (``python3 -m amacorrelator.offset --pre-trim``)
over 200 mismatch samples at slow and then at fast, three ngspice processes at a time, and the DAC
steps bench (``python3 -m amacorrelator.offset --weights``) on nominal devices at both corners for
the span. The configuration ``mk/yield.toml`` includes ``signoff/amacorrelator.toml`` and adds the
bench ``pretrim`` and two stretch rows, ``pre_trim_yield`` and ``trim_span_yield``, which carry the
figures into signoff's ``values.csv``. The logs, the figures of each corner and the table below go
to ``build/yield/``, the table as ``summary.md``. You can set the sample count and the parallel
runs, for example ``make yield YIELD_SAMPLES=50 YIELD_JOBS=2``, which the table then reports.

The pre-trim deck runs 100 ns from its operating point and averages out - ref over one template
period from 50 to 100 ns, which at slow reads within 2 uV of the period from 300 to 350 ns. A
sample takes about 10 s of CPU, and the 400 samples with both span runs took 24 minutes on three
cores beside other work.

A sample counts as out of range when its pre-trim offset lies beyond the nominal span in either
direction. The search then ends on code 0 or 63 and leaves the difference. Note that the span of
a real die spreads too: over the offset bench's 20 samples it ran from 62 to 73 mV at slow and
from 90 to 106 mV at fast.

Results
-------

``make yield`` on revision 3cf4ee9, with nineteen reference units:

.. list-table:: Pre-trim offset against the trim span
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - Worst
     - Span
     - Span / sigma
     - Out of range
   * - slow
     - 200
     - 0.99 mV
     - 13.49 mV
     - 42.62 mV
     - 66.51 mV
     - 4.93
     - 0
   * - fast
     - 199
     - 1.56 mV
     - 20.92 mV
     - 69.92 mV
     - 96.02 mV
     - 4.59
     - 0

Sample 66 at fast gave no figure, because ngspice found no operating point for it (the transient
operating point stopped with "timestep too small" on a quad HBT). The make target therefore ended
with an error after the fast corner, and the fast row above was taken from the 199 run logs that
printed a figure. With twenty-six reference units the same sample read -22.4 mV, well inside the
span. The DAC steps runs also gave the largest weight error of a bit, 0.063 LSB at slow and
0.003 LSB at fast.

The larger LSB raises the offset that the search leaves, which the offset bench measures over 20
samples a corner (``signoff sim signoff/amacorrelator.toml offset --corner CORNER --samples 20``,
revision 3cf4ee9). It stays within the specification's 3 mV:

.. list-table:: Calibrated offset, worst of 20 samples
   :header-rows: 1

   * - Corner
     - LSB, nominal
     - Span, nominal
     - offset_calibrated
   * - slow
     - 2.11 mV
     - 66.5 mV
     - 1.90 mV
   * - tt
     - 2.53 mV
     - 79.8 mV
     - 2.16 mV
   * - fast
     - 3.05 mV
     - 96.0 mV
     - 2.46 mV

With thirty-two reference units the same row gave 1.79 to 1.93 mV over the three corners. A wider
span would leave more than the comparator's threshold spread and half an LSB can absorb,
so the span is kept close to 4.5 sigma at fast, the binding corner.

Note that these runs simulated the earlier core, whose Rq were 24 ohm. The core that is now
drawn shortens each Rq by the 2.26 ohm of emitter metal that ``make layout`` prints, and
capacitance-only extraction leaves that metal out, so the simulated quad offset grows by about
(VT + 23.9 mV) / (VT + 21.6 mV), 5 %, while the drawn core, with its metal, keeps the resistance
of these runs. At that ratio the fast corner's span would read about 4.4 sigma in simulation.
The 200-sample run was not repeated on the redrawn core, and ``signoff/pending`` lists it as
yield_redrawn_core.

Earlier ratios
--------------

The same run, ``make yield`` on revision 87384ca, with twenty-six reference units:

.. list-table:: Twenty-six reference units
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - Worst
     - Span
     - Span / sigma
     - Out of range
   * - slow
     - 200
     - 0.71 mV
     - 13.48 mV
     - 42.23 mV
     - 48.63 mV
     - 3.61
     - 0
   * - fast
     - 200
     - 1.04 mV
     - 20.92 mV
     - 69.36 mV
     - 70.22 mV
     - 3.36
     - 0

With the thirty-two reference units of earlier revisions, the span was about 36 mV at slow and
53 mV at fast, so 3 of these 200 samples at slow and 4 at fast would have been out of range.
