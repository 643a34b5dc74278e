Figures printed after a failed measure
======================================

Cause
-----

An ngspice ``meas`` that finds no event prints an error and leaves its
vector as it was. In a fresh plot the vector is then undefined, a later
``let`` on it fails, and an ``if`` on it is taken as false. In the settling
bench a missing select edge therefore left ``selected`` at 1, so the bench
printed ``selections_ok = 1`` and wrote the pad record for the post script.
Where a loop measures one node after another into the same vectors (the
selection-charge benches and unpowered_live), a measure that failed for one
node kept the previous node's value and printed it under the new node's name.
A transient that stops early is not caught by ``max``, ``min`` or ``avg``,
which take the shorter record without an error.

Fix
---

Every deck under benches/ that measures sets each measured vector to 1e99
after its analysis and before its measures, then counts the vectors still at
that value. When any is left, the deck prints which measure found nothing and
prints no figure that depends on it. The settling bench prints
``selections_ok = 0`` and writes no record, so its post script has nothing to
read and exits non-zero. The pad discharge bench adds a ``find`` at the end of
the run, which fails on a run that stopped early.
