Stress measure test deck, in the form that signoff writes as run.sp
* ----------------------------------------------------------------------
* run.sp   a macro of two levels under xmacro, with kit models
* ----------------------------------------------------------------------
.option seed=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param hv_pad=0 vdd=1.8
.include cells.spice

* The pad variant is chosen by the last definition
.param hv_pad = 1

vdd vdd 0 {vdd}
vpad pad 0 3.0
XMacro pad VDD 0
+ macro    $ the macro under test
xspare pad vdd gnd spare ; stress outside the macro
xload vdd 0 load

.control
set filetype=ascii
op
write op.raw
.endc
.end
