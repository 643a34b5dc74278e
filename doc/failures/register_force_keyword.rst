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

scripts/flow_register.sh compiles a copy of 6_final.v in which every whole
word force is written as ``\force``. The flow's own files are left as
OpenROAD wrote them. With the copy, both gate-level runs annotated their
SDF, including the interconnect delay to the port.
