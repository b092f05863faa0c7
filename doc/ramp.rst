Supply ramps with en tied to vddd
=================================

``make ramp`` runs the whole channel, with the SAR's RTL in d_cosim behind kit buffer cells and
the core from its schematic, through ngspice at the tt corner with en tied to vddd, once in each supply order
(``python3 -m amacorrelator.ramp vcc_last`` and ``vddd_last``). A run that finishes writes
``doc/ramp_vcc_last.rst`` or ``doc/ramp_vddd_last.rst`` with the supply levels at which the vddd
flag, vcc_good and done rose, the held code and the offset. The run records events, not
millivolts, so it uses reltol 1e-3 with a 1e12 ohm shunt on every node.

Template pulses start once the pair has come up and before the first trial: at 7 us when vcc rises
last (vcc_good rises near 9.4 us) and at 3.8 us when vddd rises last (the vddd flag rises near
3.4 us). The self-heating HBT model stalls ngspice when a pulse meets the pair while it turns on,
which the calib bench avoids the same way.

Record of the runs
------------------

Both orders were run once on the circuit of revision cdc7a0c, whose bias HBTs have selft=0, which
removed the earlier stops in the vcc_good comparison, with the SAR on the kit's standard cells. They
were run again with the SAR in d_cosim (``make ramp`` on the tree of this revision, 11 and 20
minutes) and gave the same trips, codes and offsets to the digits recorded; ngspice warned a few
times that XSPICE time lagged the d_cosim time by under 10 ps after a rejected step, which moves no
clock edge. At a trtol of 7, as in the calib bench, the vcc-last run stopped at 3.84 us, so the
ramp keeps the trtol of 1 that ngspice sets for XSPICE devices:

.. list-table::
   :header-rows: 1

   * - Order
     - Result
   * - vddd first, then vcc from 0 to 3.3 V in 10 us, method=trap
     - Finished (``doc/ramp_vcc_last.rst``): vcc_good rose at 2.94 V of the 0.33 V/us ramp, done
       2.0 us later at 3.3 V, code 31 held with -0.72 mV at out
   * - vcc first, then vddd from 0 to 1.2 V in 2 us, method=gear
     - Finished (``doc/ramp_vddd_last.rst``): the vddd flag rose at 0.82 V, done 1.95 us later,
       code 31 held with -0.71 mV at out

Each order needs its own integration method. With gear, the vcc-last run stopped at 10.41 us, with
vcc near 3.2 V and the search running, on "timestep too small" in a quad HBT; with trap, the
vddd-last run stopped the same way at 4.96 us. The search ends on the same code in both orders,
and on the code that the calib bench's nominal devices give without its shift resistor.
