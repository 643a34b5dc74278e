Routed register netlist with the port force
===========================================

The first flow run of the register with force mode stopped after routing,
timing and extraction had passed, because Icarus could not compile the
routed netlist (6_final.v). It reported syntax errors in the port list and
at the output buffer that drives the port force.

Cause
-----

force is a Verilog keyword, so the RTL declares the port as the escaped
identifier ``\force``. Yosys keeps the escape, but OpenROAD writes the
routed netlist with the plain name force. OpenSTA reads that netlist and
timed the run, and Icarus rejects it.

Fix
---

The port is named force_on in the RTL, the gate netlist and the flow's
constraints, so no tool needs an escaped name. The analog side calls the
same line force. A first fix that compiled an edited copy of 6_final.v for
Icarus worked, but left every user of the RTL with the escaped name.
