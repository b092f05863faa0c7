.. Written by python3 -m amacorrelator.ramp vcc_last (make ramp); do not edit.

vddd first, then vcc from 0 to 3.3 V in 10 us
---------------------------------------------

The run took 29 minutes with method=trap. Template pulses start at 7 us.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (us)
     - vcc (V)
     - vddd (V)
   * - vddd power-on flag rises
     - 0.14
     -
     - 0.86
   * - vcc_good rises
     - 9.42
     - 2.94
     -
   * - done rises
     - 11.46
     - 3.30
     - 1.20

The search held code 31, and out - ref averaged -1.56 mV from 13.5 to 14 us.
