Clocked power-down bench without a node shunt
=============================================

Cause
-----

The first frame of benches/supply_clocked.sp leaves power-down with every
channel open, so the mux node floats while the waking buffer pulls it, as in
benches/supply.sp. That bench had a 1 Tohm shunt on every node, and
this one had none. With the drawn core extracted and the pad network's series
resistor at 590 ohm, the run at tt stopped at 2.08 us (time step too small at
node vdd). With the resistor at 270 ohm the same run had not finished
after 20 minutes and was stopped.

Fix
---

The bench has the same ``.option rshunt=1e12`` as benches/supply.sp. The run
at tt then took 9.6 minutes and gave 2.98 uA with sclk at 10 MHz. The shunts
add about 7 nA, as they do in the supply bench.
