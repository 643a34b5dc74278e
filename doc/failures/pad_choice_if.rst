Pad choice by an ngspice .if block voids every run
==================================================

The first way to choose the pad network was a parameter hv_pad, set by each configuration's [spice] include, and an `.if (hv_pad == 1)` block around the pad instance in cells/mural_analog.spice. The first run through signoff/mural_hv.toml (select at tt) stopped with "Undefined parameter [rrdl]" and 44 more lines of the same kind, all from the kit's resistor and capacitor models.

Cause
-----

With any `.if` in the deck, ngspice evaluates the parameter expressions of the .model cards in file order. The kit's resistor models refer to parameters (rrdl, crdlm4 and others) that the rescap files define later in the header that signoff writes. A deck of one resistor and the same header gave the errors with `.if (1 == 1)` and none without the block.

Fix
---

No deck or cell holds an `.if`. mural_analog instantiates mural_pad, a library cell whose schematic each configuration names: cells/mural_pad_choice_esd.spice in signoff/mural.toml and benches/records.toml, cells/mural_pad_choice_hv.spice in signoff/mural_hv.toml and benches/records_hv.toml. Each holds one wrapper around the pad network's own subcircuit, which stays one subcircuit in its own file.
