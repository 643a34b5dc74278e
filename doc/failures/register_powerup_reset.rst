Register power-up reset in d_cosim
==================================

Cause
-----

The first frame after power-up was lost in the ngspice run of the RTL,
although the Icarus testbench passed. The bench holds rst_n low from time
zero, and Icarus took that level as the initial value of the input, with no
falling edge. Every flop of the register is cleared on the falling edge of
rst_n, so the bit counter stayed unknown and the frame was never counted.

Fix
---

The d_cosim wrapper holds its view of rst_n high for the first nanosecond of
the run, so the register sees a falling edge whenever rst_n starts low. A
bench that starts with rst_n high still powers up unknown, as silicon would.
The proof deck at tt then selected channel 3 from a frame sent straight
after reset release with sclk stopped.
