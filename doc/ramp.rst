Supply ramps with en tied to vddd
=================================

``make ramp`` runs the whole channel, with the SAR on the kit's standard cells and the core from
its schematic, through ngspice at the tt corner with en tied to vddd, once in each supply order
(``python3 -m amacorrelator.ramp vcc_last`` and ``vddd_last``). Template pulses run from the start.
A run that finishes writes ``doc/ramp_vcc_last.rst`` or ``doc/ramp_vddd_last.rst`` with the
supply levels at which the vddd flag, vcc_good and done rose, the held code and the offset.

Record of the runs
------------------

Both orders were run once on the circuit of revision fd35528, which has the present power-down
levels but not yet the resistor that slows vblo at enable, and neither finished:

.. list-table::
   :header-rows: 1

   * - Order
     - Result
   * - vddd first, then vcc from 0 to 3.3 V in 10 us
     - Stopped at 3.84 us, with vcc near 1.2 V, on "timestep too small" in one of the vcc_good
       comparison's HBTs (xqv8_8), which carries almost no current there
   * - vcc first, then vddd from 0 to 1.2 V in 2 us
     - Stopped at 3.26 us, with vddd near 0.75 V and en rising with it, on "timestep too small" in
       an RF pair HBT while a template pulse arrived during the enable edge

Both stops are the self-heating HBT model's stall at near-zero current, which the calib bench
avoids by starting the template 400 ns after enable. No ramp figure is therefore recorded for the
present design; signoff/pending lists the records as open. The earlier design's run (vcc_good
rising at 2.13 V, before the present vcc_good) is superseded.
