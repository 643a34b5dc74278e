MURAL buffered-path model
=========================

1 Model
-------

model/mural_path.va describes one selected channel to the pad in three
modules, which OpenVAF compiles into build/model/mural_path.osdi
(``make model``) and signoff loads through the osdi key of
signoff/mural.toml. The subcircuit mural_analog_model has the ports of
mural_analog and replaces it in a deck. It holds eight channel models on one
mux node, the buffer model with its loop closed at the core side of the pad
model, and the rail clamp as transistors. Every parameter comes from block
simulations of the drawn core (extracted), the bias reference and the pad
network at the corner of the run, and is written into a model card by
tools/model_bench.py.

The model obeys the equations below. Level-dependent values are nine-point
tables from 0.1 V to VDD - 0.1 V, joined by straight lines.

::

    channel   i = (Vin - Vmux) (s / R(Vch) + g_off),   Vch = (Vin + Vmux) / 2
              s = (1 + tanh((Vsel - VDD/2) / 0.1 V)) (1 + tanh((Vconnect - VDD/2) / 0.1 V)) / 4
    mux node  i = dq/dt + c_diff d(Vinp - Vinn)/dt + c_slow (Vout - Vlag) / tau_slow
              q = integral of C(v) dv,   tau_slow dVlag/dt = Vout - Vlag
    buffer    vd = Vinp - Vinn + Vos(Vinp)
              i1 = Imax tanh(gm vd / Imax),   Imax = SR C (SR up or down by the sign of vd)
              C dV1/dt = i1 - V1 gm / A(Vinp),   gm = 2 pi GBW(Vinp) C
              dV2/dt = 2 pi f2(Vinp) (V1 - V2)
              i_out = (V2 - Vout) d / r_out,   d = (1 - tanh((Vmute - VDD/2) / 0.1 V)) / 2
    force     i = (Vinp - Vout) f / r_force,   f = (1 + tanh((Vforce - VDD/2) / 0.1 V)) / 2
    pad       i = (Vcore - Vpad) / R_series,   C_core and C_pad to vss

The offset table is chosen so that the follower reproduces the measured DC
error (Vout - Vin) at each level with the gain table in place. GBW puts the
two-pole crossover at the measured unity-gain frequency. The driving output
is stiff (r_out = 1 ohm), because the second pole is measured with the pad
network and 10 pF in place. mute turns it off, and force closes a switch of
r_force (10 kohm by default, not extracted) from the mux node to the output,
so a deck can run force mode and a quiet selection on the model. The
channel's resistance applies only while its sel and connect lines are both
high, which leaves out the mux-side gate that sel alone closes. The model
bench runs sense mode only. The recovery branch (c_slow, tau_slow) stands for the handover
node of the steered input pairs, which relaxes after a large step
(doc/failures/model_settling_tail.rst).

2 Parameters
------------

The parameters are extracted by four decks. benches/model_channel.sp reads
channel 0's admittance at 100 kHz with the loop closed, which gives the
on-resistance and the mux node capacitance, and the select and enable
loads. benches/model_buffer.sp reads the DC error and the open-loop
response from 10 mHz to 1 GHz with a probe in the feedback wire.
benches/model_slew.sp steps the mux node by 1 V through 10 kohm, and
benches/model_pad.sp reads the two-port admittance of mural_pad_esd.

The table below gives the printed figures of
``signoff sim signoff/mural.toml model --corner C``, recorded in
doc/records/model_thd_spectra.txt. Middle is the level VDD/2.

=================================  ===========  ===========  ===========
Figure                             tt           ss           ff
=================================  ===========  ===========  ===========
channel resistance, least          696 ohm      758 ohm      734 ohm
channel resistance, most           3.69 kohm    18.2 kohm    1.71 kohm
mux node capacitance               753-1038 fF  862-1122 fF  740-1043 fF
select and enable loads            31, 58 fF    30, 58 fF    31, 59 fF
offset (systematic)                0.18-0.34    0.11-0.19    0.29-0.91
                                   mV           mV           mV
open-loop gain, least              80.4 dB      84.7 dB      69.8 dB
unity-gain frequency, least        3.19 MHz     2.53 MHz     3.69 MHz
unity-gain frequency, middle       5.53 MHz     4.13 MHz     7.50 MHz
dominant pole, middle              31.5 Hz      22.5 Hz      87.0 Hz
second pole, least                 13.4 MHz     11.7 MHz     14.9 MHz
slew rate up, down                 3.58, 3.45   2.40, 2.43   4.96, 5.34
                                   V/us         V/us         V/us
c_diff                             0.81 pF      0.65 pF      0.87 pF
c_slow, tau_slow                   0.39 pF,     0.33 pF,     0.35 pF,
                                   141 ns       169 ns       154 ns
pad series resistance              590 ohm      662 ohm      521 ohm
pad capacitance, core and pad      192, 365 fF  218, 405 fF  165, 324 fF
=================================  ===========  ===========  ===========

3 Settling against the transistors
----------------------------------

The bench runs the settling case of the row settling (1 V channel-to-channel
steps from 10 kohm into 10 pF, to 1 mV after the select edge) on the model
and on the whole circuit. Both decks are benches/settling.sp with the
register in d_cosim and the same frames, and both are measured by
``tools/measure.py settle`` with the arguments of the bench settling. The
transistor deck uses the extracted core, and the model deck uses
mural_analog_model. The row model_settling holds the worse of the two steps
of abs(t_model - t_transistor) / t_transistor to 15%.

The table below gives the figures of the same runs, at the corner's own
temperature. The bench takes 41 s to 52 s of wall time at one corner on two
cores, most of it in the transistor run.

======  =========  =========  ================  ==================  =======
Corner  Model up   Model      Transistors up    Transistors down    Error
                   down
======  =========  =========  ================  ==================  =======
tt      0.942 us   0.941 us   0.896 us          0.888 us            6.0%
ss      1.094 us   1.086 us   0.981 us          1.025 us            11.6%
ff      0.888 us   0.872 us   0.896 us          0.802 us            8.8%
======  =========  =========  ================  ==================  =======

The model leaves out the charge that an opening channel injects into the
mux node (up to 14 mV during the open interval), the off-leakage of the
channels and every noise source.

4 Long THD spectra
------------------

``make record-model-thd`` runs benches/model_distortion.sp on the model with
each corner's card: 10 kHz, 1.4 Vpp at VDD/2 from 100 kohm into 10 pF,
65 periods at a 0.1 us output step, and the FFT of the last 64 with no
window. It writes doc/records/model_thd_spectra.txt and
build/model/thd_spectrum_tt.csv (frequency_hz, level_dbc). The table below
gives its figures, which come from the model.

======  =========  =========  =========  =========  =========
Corner  THD        H2         H3         H4         H5
======  =========  =========  =========  =========  =========
tt      -68.5 dB   -72.7 dBc  -79.4 dBc  -83.1 dBc  -79.7 dBc
ss      -66.9 dB   -70.6 dBc  -94.8 dBc  -81.8 dBc  -86.2 dBc
ff      -69.2 dB   -73.1 dBc  -81.0 dBc  -80.6 dBc  -79.2 dBc
======  =========  =========  =========  =========  =========

The model has no mismatch, so these figures compare with the nominal
schematic run of record R6 (-67.4 dB at ss from 100 kohm) and not with the
worst of the ten samples of the row thd.

5 Planted fault
---------------

tests/faults/buffer_miller_half.patch draws each Miller capacitor of the
buffer at half its area. Its [[fault]] entry reruns the row phase_margin,
which a patched copy gave as 34.2 deg at ff, 85 C against the 55 deg limit
(``signoff sim signoff/mural.toml stability --corner ff`` on the copy).
``make record-model-fault`` runs the model bench at tt on the tree and on a
patched copy and writes doc/records/model_fault.txt. The table below gives
the figures that the patch moves.

==============================  ==========  ==========
Figure at tt                    Clean       Patched
==============================  ==========  ==========
unity-gain frequency, middle    5.53 MHz    8.36 MHz
second pole, middle             15.8 MHz    10.8 MHz
slew rate up                    3.58 V/us   6.65 V/us
model settling, step up         0.942 us    0.997 us
transistor settling, step up    0.896 us    0.838 us
settle_error_pct                6.0%        23.4%
==============================  ==========  ==========
