Register synthesis check
========================

Cause
-----

The first synthesis script stopped at ``check -assert`` with every output of
the register reported as undriven. The kit cells were not loaded, so Yosys
did not know which cell pins are outputs. ABC also chose low-power flow
cells (``lpflow_inputiso1p``, ``lpflow_isobufsrc``), which need isolation
supplies that the SPICE netlist does not provide.

Fix
---

The script reads the Liberty file as a cell library before the RTL, and
keeps every ``lpflow`` cell out of the flop and gate mapping.
