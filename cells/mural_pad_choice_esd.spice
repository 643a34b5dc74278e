* ----------------------------------------------------------------------
* mural_pad_choice_esd.spice   pad network of the standard macro
* ----------------------------------------------------------------------
* signoff/mural.toml names this file as the schematic of mural_pad.
.include mural_pad_esd.spice

.subckt mural_pad core pad en vdd vss
xesd core pad vdd vss mural_pad_esd
.ends mural_pad
