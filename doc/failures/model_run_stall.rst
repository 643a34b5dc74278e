Model settling run stalls under the register's edges
====================================================

The first runs of the model in the settling case took more than ten
minutes for 21 us and then stopped with a timestep too small on a
behavioural source of the register. The same model with its select lines
driven from PWL sources ran 6 us in 0.1 s. d_cosim cannot take a step back,
so every step that ngspice rejected near an edge of the register repeated.

Two things caused the rejected steps. The model left the supply with no
capacitance at all, and with the rail clamp added the run passed the first
microseconds that had stalled. The mux node capacitance was written as
C(v) dv/dt, which is not a charge. With a constant capacitance, or with the
charge form below, the run passed the reset release where it had stalled
before, and the mux node floats at that time because every channel is open.

The model subcircuit keeps the rail clamp as transistors, which gives the
supply the capacitance that it has in the whole circuit. The mux node now
draws the time derivative of the integral of its capacitance table
(integral9 in model/mural_table.vams). Each select line and the enable line
carry the input capacitance that benches/model_channel.sp measures. The run
of 30 us then takes about 8 s.
