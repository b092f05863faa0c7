.. Written by python3 -m amacorrelator.ramp vddd_last (make ramp); do not edit.

vcc first, then vddd from 0 to 1.2 V in 2 us
--------------------------------------------

The run took 14 minutes with method=gear. Template pulses start at 3.8 us.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (us)
     - vcc (V)
     - vddd (V)
   * - vddd power-on flag rises
     - 3.36
     -
     - 0.82
   * - vcc_good rises
     - 3.00
     - 3.30
     -
   * - done rises
     - 5.36
     - 3.30
     - 1.20

The search held code 32, and out - ref averaged 1.44 mV from 7.5 to 8 us.
