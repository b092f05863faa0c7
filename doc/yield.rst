Trim range
==========

The offset DAC trims the channel's pre-trim offset at start-up. Its span, half of out at code 63
less out at code 0, must cover at least 4.5 sigma of the pre-trim offset at the slow and fast
corners, with sigma taken from 200 mismatch samples. A sigma from 20 samples is not enough: the
first 20 samples at slow gave 8.8 mV, the next nine groups of 20 gave 10.9 to 17.3 mV.

The DAC current comes from the tail's own PTAT and CTAT sources in the bias block, 39, 49 and 62 uA
into idac at slow, tt and fast, with a larger PTAT share than the tail, because the quad's offset
term rises about 1.60 times from slow to fast. The DAC mirrors it into nineteen reference units, so
the span follows the quad's pre-trim spread over the corners. A larger LSB also raises the
half-LSB residual that the search leaves, so the span is no wider than about 5 sigma needs.

The specification describes a span of about +-48 mV. With this kit's HBT mismatch, a 10 % area
spread for each npn13G2 instance whatever its size, the quad alone gives about 18.7 mV sigma of
pre-trim offset at fast, and +-48 mV at 4.5 sigma would need about 4.3 times the quad's instances:
either a tail near 17 mA, over the power limit, or quad units near 14 uA, too slow for a 10 GHz
template. The span is therefore set by the measured spread instead, at least 4.5 sigma of a
200-sample sigma at slow and fast.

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
sample takes about 10 s of CPU; on revision 3e209f5 the 400 samples took 68 CPU minutes, 42
minutes on three cores of a machine shared with other runs.

A sample counts as out of range when its pre-trim offset lies beyond the nominal span in either
direction. The search then ends on code 0 or 63 and leaves the difference. Note that the span of
a real die spreads too: over the offset bench's 20 samples it ran from 62 to 73 mV at slow and
from 90 to 106 mV at fast.

Results
-------

``make yield`` on revision 3e209f5, which run K signs off (the tail held at slow, idac from the
tail's sources, the redrawn core with ABBA loads):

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
     - 2.84 mV
     - 17.01 mV
     - 59.45 mV
     - 82.56 mV
     - 4.85
     - 0
   * - fast
     - 197
     - 3.59 mV
     - 21.78 mV
     - 75.09 mV
     - 109.87 mV
     - 5.04
     - 0

Samples 97, 147 and 164 at fast gave no figure: the pre-trim deck's transient operating point
stopped with "timestep too small" on a quad HBT, the self-heating model's stall. signoff then
writes no figure of the row at that corner, and the make target stops before the fast span run.
The fast span was run by hand (``signoff sim mk/yield.toml dac_steps --corner fast``), the fast
figures were read from the 197 sample logs that printed one, and the summary was made from them
with the same command as the target. The same stall stopped the noise deck of one fast sample in
the offset bench, where a 1e12 ohm shunt on every node now lets it converge; the pre-trim deck
has no such shunt.

The calibrated offset with these spans stays within the specification's 3 mV over the offset
bench's 20 samples a corner (rows offset_calibrated, run K), with the LSB at 2.62, 3.01 and 3.49 mV
at slow, tt and fast.

Held offset over 100 samples
----------------------------

``make held_yield`` runs the held bench over 100 tt samples outside CI (``HELD_SUPPLY_READS=0
signoff sim signoff/amacorrelator.toml held --corner tt --samples 100 -j 4``): each sample finds
its code at 27 C and 3.3 V with the offset bench's calibration, and the held code is read with the
template running at -20 and 85 C. The supply reads are left out, so signoff's held_supply row gets
no figure and its verdict is not used. ``python3 -m amacorrelator.held --summary`` tables the
reads from each sample's log and fails when a sample printed none. On revision 913e79b (run K's
circuit) it took 46 minutes on four cores of a machine shared with other runs:

.. list-table:: Held offset, code found at 27 C
   :header-rows: 1

   * - Read
     - Samples
     - Sigma
     - Worst
     - Over 3 mV
   * - -20 C
     - 100
     - 0.97 mV
     - +2.48 mV
     - 0
   * - 85 C
     - 100
     - 1.19 mV
     - -3.41 mV
     - 2 (samples 30 and 26, -3.41 and -3.22 mV)

Every sample ran. The worst of CI's 20 samples (2.15 mV at 85 C, run K) keeps 0.85 mV under the
specification's 3 mV, but 2 of these 100 dice leave more than 3 mV at 85 C, so a code found at 27 C
does not hold on every die up to 85 C. ``signoff/pending`` lists it as held_yield_hot.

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
