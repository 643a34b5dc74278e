Device stress of the tolerant pad, attempts
===========================================

The row hv_device_stress of signoff/mural_hv.toml holds the largest voltage
between two terminals of any 1.8 V device of the macro (pad network and the
extracted core) to 1.98 V, in benches/hv_stress.sp: a slow pad ramp to 5.5 V
and back in test mode, power-down, vdd held at 0 V and vdd open, and 100 ns
pad edges in the last three states. At ff the supply is 1.98 V itself, so a
node of the vdd domain may not pass either rail by 0.5 mV. Every figure below
is the ff figure of `signoff sim signoff/mural_hv.toml hv_stress --corner ff`,
with the core extracted and the other blocks as schematics.

1 Attempts
----------

The table below lists the attempts after the first complete cell.

====  ==============================================================  =========  ===============================================================
No.   Change                                                          Figure     Worst device and event
====  ==============================================================  =========  ===============================================================
0     first complete cell, edges in every state                       2.612 V    comparator enable under the reference node, power-down edge
1     native and series NMOS on en and on, reference enable 5 V       2.755 V    series NMOS, middle as the switch closes after a trip
2     both gates on on, 4 pF on on, keepers, 600 ohm series resistor  2.083 V    buffer output (core) on a test-mode pad edge
3     test-mode edges left out, core hold 500 ohm                     2.034 V    force switch against core, power-down falling edge
4     core hold 25 ohm, on driven by 32 um and 2 um                   1.984 V    on and well_gate, Miller charge and pad edges
5     separate driver for xwell_out, capacitors on on_n and pass      1.983 V    a channel's gate driver in the core as the switch closes again
6     switch 1500 um and 400 um at L = 0.18, cascode under xsense_p   1.984 V    the same driver as the switch opens on the rising ramp
====  ==============================================================  =========  ===============================================================

2 Best figure
-------------

The best figure is 1.983 V at ff, on the node-side gate driver of the
selected channel (channel 7 at 1.78 V) as the switch closes again while the
tester brings the pad down through vdd + 40 mV in test mode. The buffer
takes up the tester's current through the closing switch, the mux node and
the selected node move by about 70 mV, and the driver node, held by a
0.42 um PMOS, passes vdd by 3 mV for about 100 ns. The figures at tt and ss
are 1.802 V and 1.622 V, each its corner's supply.

A 100 ns tester edge onto the pad that the buffer drives in test mode lifted
core 0.10 V above vdd before the comparator tripped (attempt 2: 2.083 V with
600 ohm in series, 2.108 V with 200 ohm). The datasheet forbids such edges in
test mode, and the bench steps the pad only in power-down and unpowered.

3 Wider switch
--------------

Attempt 6 widened the switch to meet its resistance budget
(doc/failures/pad_hv_switch_resistance.rst). The driver of attempt 5 then
passes vdd by 3.55 mV as the switch opens on the rising ramp, with the pad 53
mV above vdd, against 1.61 mV at that event before, and by 1.02 mV as it
closes again, against 2.84 mV before. At the trip the switch carries the
tester's current set by the pad's overdrive and its own resistance, so the
lower resistance releases more current into the buffer's loop as it opens.
That is the probable cause, and no run has isolated it.
