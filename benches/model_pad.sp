MURAL model parameters, pad network resistance and capacitances
* ----------------------------------------------------------------------
* model_pad.sp   two-port admittance of mural_pad_esd at VDD/2
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice

vsupply    supply     0          {vdd}
rsupply    supply     vdd        0.5

* ----------------------------------------------------------------------
* Two copies, one driven from each side
* ----------------------------------------------------------------------
* The other side of each copy is an AC ground at the same level. The core
* side carries the 20 fF wire load that mural_analog puts there.
vcore_a    core_a     0          dc {vdd/2} ac 1
vpad_a     pad_a      0          dc {vdd/2} ac 0
xpad_a     core_a     pad_a      vdd        0          mural_pad_esd
cwire_a    core_a     0          20f

vcore_b    core_b     0          dc {vdd/2} ac 0
vpad_b     pad_b      0          dc {vdd/2} ac 1
xpad_b     core_b     pad_b      vdd        0          mural_pad_esd
cwire_b    core_b     0          20f

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
.control
set wr_vecnames=false
save i(vcore_a) i(vpad_a) i(vpad_b)
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let resistance = 1 / real(i(vpad_a))
let core_capacitance = -imag(i(vcore_a)) / omega
let pad_capacitance = -imag(i(vpad_b)) / omega
echo "resistance_ohm core_capacitance_f pad_capacitance_f" > model_pad.txt
echo "$&resistance $&core_capacitance $&pad_capacitance" >> model_pad.txt
.endc
.end
