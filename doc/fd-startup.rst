Start-up of biquad_fd from the rails
====================================

Besides the supply ramp of the tran bench, the fully differential filter must start when both
outputs of each node pair sit at one rail, where a common-mode loop has the least gain: the
followers of a cmfb are cut off at VDD, and at VSS every trim sink is off. ``make rails`` runs
benches/fd/rails.sp at tt through ``signoff sim`` (the configuration that tools/rails.py derives
from signoff/biquad_fd.toml), twice: with N1P, N1N, VOUTP and VOUTN held at VSS by ``.ic`` for
the operating point, and then at VDD, each let go at t = 0 with the inputs at VREF and
IY/IX = 1. CI does not run it.

.. list-table::
   :header-rows: 1

   * - Start
     - Common mode of N1 and VOUT at 10 us
     - At 60 us
     - Differential output at 60 us
   * - all four at VSS (0 V)
     - 1.2097 V, 1.2097 V
     - 1.2097 V, 1.2097 V
     - 0.0 mV
   * - all four at VDD (3.3 V)
     - 1.2097 V, 1.2097 V
     - 1.2097 V, 1.2097 V
     - 0.0 mV

Both starts settle to the operating point within 10 us; the 9.7 mV between the common mode and
VREF is the loop's static error at IY = 10 uA, as in the tran bench at tt. These figures come from the
schematic with the estimated wire loads, on the netlists of commit f8e22d2, at tt only.
