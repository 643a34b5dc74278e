Register pins against the grid's VDD shapes
===========================================

Cause
-----

With the flow's default pin placement, the register's sel, en and sdo pins
were placed on the right edge in met3. In the copy with
tests/faults/register_decoded_count_sel.patch, sel[3] and sel[6] came within
met3 spacing of VDD shapes at x = 56.43 um, and the detailed router still
held those two violations after 21 iterations of about 30 s each. The
design itself had routed clean, so the failure depended on the placement
and could have appeared after any change of the RTL.

Fix
---

PLACE_PINS_ARGS in flow/config.mk keeps every pin on the top and bottom
edges in met2, at least 2 um apart. DETAILED_ROUTE_END_ITERATION = 20 ends a
run that does not converge, so that the bench reports its violations
instead of running on. The design and the decoded-count copy then routed
with no violation, each in about 70 s of flow time.
