Register testbench input race
=============================

Cause
-----

The first run of the testbench reported sdo mismatches at select edges.
The bench raised cs_n in the same time step as the rising sclk edge, so the
select stage and the readback register of the RTL sampled different values
of cs_n.

Fix
---

The bench now changes cs_n and sdi half a period ahead of each rising edge,
as a tester does. The RTL was not changed.
