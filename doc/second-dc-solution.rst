Second DC solution at slow_cold
===============================

The op bench once read a saturation margin of -171 mV at slow_cold, VIN = 0.9 V and
IY/IX = 1, because ngspice had settled the whole filter from a cold start on a second DC
solution with VOUT near 0.73 V instead of 0.9 V. Since then the bench sets nodesets at
VOUT = VIN and N1 = VREF. A nodeset only steers the solver, so it could hide a real latch: a
state that the circuit, once in it, would keep.

``make latch`` shows that the state does not hold. It runs benches/latch.sp at slow_cold,
which starts the filter with VOUT at 0.73 V and N1 at VREF (1.2 V) by ``.ic`` and lets it go at
t = 0 for 40 us, VIN at 0.9 V and IY/IX = 1:

.. list-table::
   :header-rows: 1

   * - Time
     - VOUT
   * - 0
     - 0.730 V
   * - 2 us
     - 0.850 V
   * - 10 us
     - 0.9005 V
   * - 40 us
     - 0.9007 V, 0.73 mV from VIN, with N1 at 1.200 V

These figures come from ``signoff sim build/latch/latch.toml latch --corner slow_cold`` (the
configuration that tools/latch.py derives from signoff/biquad.toml, ``make latch`` on commit
d280791) on the filter with four extracted OTAs. The output leaves 0.73 V at once and settles
as the filter does after a step, so the second solution was an artefact of the solver, not a
latch, and the circuit needs no change. The nodesets stay
in the op bench so that its figures come from the intended solution without gmin stepping from a
wrong start.