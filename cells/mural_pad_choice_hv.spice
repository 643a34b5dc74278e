* ----------------------------------------------------------------------
* mural_pad_choice_hv.spice   pad network of the 5.5 V tolerant macro
* ----------------------------------------------------------------------
* signoff/mural_hv.toml names this file as the schematic of mural_pad.
.include mural_pad_hv.spice

.subckt mural_pad core pad en vdd vss
xhv core pad en vdd vss mural_pad_hv
.ends mural_pad
