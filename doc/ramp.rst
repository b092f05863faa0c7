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

Both orders ran on revision 3e209f5 (``make ramp``, 29 and 14 minutes on a machine shared with
other runs), the circuit that run K signs off, with the SAR's trial windows of 5, 5, 4, 4 and 3
cycles. Both reached done and held a code; ngspice warned a few times that XSPICE time lagged the
d_cosim time by under 10 ps after a rejected step, which moves no clock edge. The ramp keeps the
trtol of 1 that ngspice sets for XSPICE devices, because at 7 an earlier vcc-last run stopped at
3.84 us.

.. list-table::
   :header-rows: 1

   * - Order
     - Result
   * - vddd first, then vcc from 0 to 3.3 V in 10 us, method=trap
     - Finished (``doc/ramp_vcc_last.rst``): vcc_good rose at 2.94 V of the 0.33 V/us ramp, done
       at 11.46 us with vcc at 3.3 V, code 31 held with -1.56 mV at out
   * - vcc first, then vddd from 0 to 1.2 V in 2 us, method=gear
     - Finished (``doc/ramp_vddd_last.rst``): the vddd flag rose at 0.82 V, done at 5.36 us, code
       32 held with 1.44 mV at out

The two orders end one code apart, because a nominal die at tt lies within a step of the boundary
between codes 31 and 32, and each residual is within half of the 3.01 mV LSB at tt.

Each order needs its own integration method. With gear, the vcc-last run stopped at 10.41 us, with
vcc near 3.2 V and the search running, on "timestep too small" in a quad HBT; with trap, the
vddd-last run stopped the same way at 4.96 us (earlier revisions).
