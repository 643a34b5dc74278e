Buffer phase margin at the handover
===================================

The first cut carried a 2 kohm nulling resistor in series with each Miller
capacitor. At tt the loop gain of the buffer alone crossed at 6.3 MHz at the
handover level (1.04 V), where both pairs conduct and the input
transconductance doubles, and the phase margin was 48 deg.

The resistor was raised to 13 kohm (res_high_po, w=1 l=40). Its zero now sits
near the output pole and the margin at the same level is 74 deg at tt and
66 deg at ss, 0 C, 1.62 V. Larger values push the crossover up faster than
they add phase (18 kohm gave 66 deg at 12 MHz at tt).

Record R5, rerun with the pad diodes' perimeters and rs_int=0 and with
mural_pad_esd and mural_bias around the buffer, gives 67.8 deg at the tt
handover (1.04 V, 8.1 MHz), 72.4 deg at ss and 60.0 deg at ff, 85 C,
1.98 V. The 74 deg above was not reproduced, and ff misses the 65 deg
budget of the buffer alone.

Record R5 was run again on the steered buffer with its 0.5 pF on inp (make
record-r5, doc/records/r5_buffer_alone_pm.txt). The figures are in
buffer_phase_margin_ff.rst and in that record.
