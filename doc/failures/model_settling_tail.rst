Model settles 35% early without the input recovery
==================================================

The first cut of the model held the channel, a linear mux node
capacitance, the offset and gain tables, slew in each direction and two
poles. At tt it settled the 1 V steps of the settling case in 0.571 us and
0.627 us, against 0.883 us and 0.880 us on the whole circuit, an error of
35% against the 15% limit (scratch run of tools/model_bench.py at tt, 27 C).

Probes on the whole circuit showed the cause. While the buffer slews, the
handover node of the steered input pairs follows the tails by up to 0.39 V,
and afterwards it relaxes through its 250 kohm divider with a time constant
near 150 ns. The input capacitance that couples it to the mux node draws
current from the source while it relaxes, so the mux node and the pad sit
about 10 mV short of their final level 350 ns after the step and reach 1 mV
only about 300 ns later. A small-signal admittance of the mux node shows the
same branch as a capacitance that falls by about 0.2 pF near 1 MHz.

The fix is a recovery branch in the model. A lag node follows the output
with tau_slow, and the mux node draws c_slow (V(out) - V(lag)) / tau_slow.
A differential input capacitance c_diff carries the current that the pairs
push into the mux node while the output slews. All three are fitted to the
mux node and output of benches/model_slew.sp, whose steps come through
10 kohm as in the settling case. The small-signal mux capacitance is reduced
by what the recovery branch already draws at the 100 kHz of its measurement.
The bench then gives 6.3% at tt, 12.5% at ss and 9.3% at ff.
