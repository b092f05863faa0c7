Supply ramps with en tied to vddd
=================================

``make ramp`` runs the whole channel, with the SAR on the kit's standard cells and the core from
its schematic, through ngspice at the tt corner with en tied to vddd, once in each supply order
(``python3 -m amacorrelator.ramp vcc_last`` and ``vddd_last``). A run that finishes writes
``doc/ramp_vcc_last.rst`` or ``doc/ramp_vddd_last.rst`` with the supply levels at which the vddd
flag, vcc_good and done rose, the held code and the offset. The run records events, not
millivolts, so it uses reltol 1e-3 with a 1e12 ohm shunt on every node.

Template pulses start once the pair has come up and before the first trial: at 7 us when vcc rises
last (vcc_good rises near 9.3 us) and at 3.8 us when vddd rises last (the vddd flag rises near
3.4 us). The self-heating HBT model stalls ngspice when a pulse meets the pair while it turns on,
which the calib bench avoids the same way.

Record of the runs
------------------

.. list-table::
   :header-rows: 1

   * - Order
     - Result
   * - vcc first, then vddd from 0 to 1.2 V in 2 us
     - Finished (``doc/ramp_vddd_last.rst``): the vddd flag rose at 0.82 V, done 1.95 us later,
       code 31 held with -0.71 mV at out
   * - vddd first, then vcc from 0 to 3.3 V in 10 us
     - Stopped at 10.41 us, with vcc near 3.2 V and the search running, on "timestep too small"
       in a quad HBT (xqn4)

Both runs were made on the circuit that gave every bias HBT selft=0, which removed the earlier
stops in the vcc_good comparison. The run with vcc last is listed in signoff/pending.
