Buffer open-loop gain attempts
==============================

The buffer's open-loop gain is budgeted at 80 dB from 0.1 V to VDD - 0.1 V.
The row buffer_open_loop_gain holds the least gain of the 41 levels of
benches/buffer_operating_point.sp, with the input common mode held. Every
figure below comes from the schematic.

1 Attempts
----------

The table below lists each attempt, the command that printed its figure and
the least gain at ff, 85 C, 1.98 V. Attempts 1 and 2 were scratch copies of
benches/buffer_open_loop.sp at 20 mV steps, which read the gain with the
common mode moving (the figure of record R3).

====  ======================================================  =====================================================================  ==================
No.   Change                                                  Command                                                                Least gain at ff
====  ======================================================  =====================================================================  ==================
0     first cut, pad diodes fixed                             make record-r3                                                         58.3 dB at 0.35 V
1     switch pair on the NMOS tail, PMOS cascode diode w=3    signoff sim (scratch copy of buffer_open_loop) --corner ff             58.7 dB at 0.58 V
2     as 1, with a replica class-AB pair in the left branch   signoff sim (scratch copy of buffer_open_loop) --corner ff             59.1 dB at 0.58 V
3     both tails steered at VDD/2, 0.5 pF on inp              signoff sim signoff/mural.toml buffer_operating_point --corner ff      69.8 dB at 1.88 V
====  ======================================================  =====================================================================  ==================

Attempts 1 and 2 showed that the dip of record R3 is the change of the
systematic input offset where the input gm changes, not lost gain. With the
common mode held, attempt 3 keeps 80 dB or more from 0.14 V to 1.80 V at ff
and over the whole range at tt (80.4 dB) and ss (84.7 dB).

2 Best figure
-------------

The best figure is 69.8 dB at 1.88 V at ff, 85 C, 1.98 V. Within about
0.12 V of either rail the output device carries the 65 uA class-AB
quiescent current at about three thermal voltages of drain voltage and
leaves saturation. A higher first-stage output resistance (longer summing
cascodes) or a quiescent current that falls near the rails are the
candidates. The effect on the inl row is small, because the gain is low
only at the end points where the INL line is anchored (1.60 mV worst at ff
over ten samples).
