Supply current ringing under trapezoidal integration
====================================================

Cause
-----

The supply bench feeds the macro and the register through 0.5 ohm. With
ngspice's default trapezoidal integration the current in the supply source
alternated in sign from one time step to the next, with a swing of about
1.3 uA, during power-down at tt (benches/supply.sp, maximum step 20 ns and
50 ns). The time constant of the 0.5 ohm source with the rail capacitance
is far below the time step, a case in which trapezoidal integration rings
without damping. In these runs the 5 us averages still agreed with a
damped run within 0.1 nA, but a single point was off by a factor of 100,
and a window of few points can carry a bias of the order of the 13 nA
that it measures.

Fix
---

The supply benches (benches/supply.sp and benches/supply_clocked.sp) set
method=gear. With gear each 4 us window at tt held the current within
0.05 nA of its mean, and the test-mode figure moved by less than 0.1%.

Simulator mode
--------------

A deck run by hand without signoff's start-up file, which sets
ngbehavior=hsa, gives another power-down figure at tt: 13.6 nA against
10.8 nA, with the same register current of 1.4 nA, so the difference lies
in the macro. Figures are taken from signoff runs only.
