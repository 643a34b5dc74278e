.. ----------------------------------------------------------------------
.. datasheet.rst   MURAL analog test-access macro datasheet
.. ----------------------------------------------------------------------

=============================================
MURAL analog test-access macro, SKY130 1.8 V
=============================================

1 Description
=============

MURAL connects any one of eight internal nanoamp nodes of a battery-less sensor radio to one ESD-protected analog pad for the production tester. Each node reaches a shared mux node through a T-switch channel, two complementary transmission gates in series with a grounded NMOS shunt between them. A rail-to-rail unity-gain buffer with complementary low-threshold input pairs and a class-AB output copies the mux node to the pad through a dual-diode pad network. A serial test register selects the channel with break-before-make, and powers the buffer and its self-biased reference down when no channel is needed. An RC-triggered clamp protects the supply. A variant with a pad tolerant of 5.5 V in every state is described in section 10.

::

    node0 -| T-switch 0 |-+
      ...                 +-- mux --|+ buffer |--+-- core --| pad ESD |-- PAD -- tester
    node7 -| T-switch 7 |-+         |-        |  |
                 ^ sel[7:0]         +---------|--+
    sclk, sdi, cs_n, rst_n -| test register |-- en --| bias reference |-- ibias
    vdd --| RC rail clamp |-- vss

A selected node sees the leakage of the channels and the charge that a selection moves, and nothing else. An open channel holds its middle node at vss, so an aggressor on an open node must cross two off gates with a low impedance between them.

2 Ports
=======

The macro's ports are listed below. The analog part is the subcircuit mural_analog, and the register is the module mural_test_register, whose sel[7:0], en, connect, force_on and mute drive the analog part inside the macro (the analog side calls force_on force).

=============  =========  ==========================================================
Port           Direction  Function
=============  =========  ==========================================================
node0..node7   analog     monitored nodes, vss to VDD
pad            analog     buffered copy of the selected node, to the tester
sclk           input      serial clock, 10 MHz, held low in power-down
cs_n           input      frame select, active low
sdi            input      serial data, sampled on the rising edge of sclk
sdo            output     readback, shifted out on the rising edge of sclk
rst_n          input      asynchronous reset, active low, held low while VDD ramps
vdd            supply     1.62 V to 1.98 V
vss            supply     ground
=============  =========  ==========================================================

3 Register protocol
===================

The tester shifts frames, MSB first, into sdi on rising sclk edges while cs_n is low. The first rising edge that samples cs_n high after a frame is its select edge. A frame of four bits is {enable, channel[2:0]} and selects a channel in sense mode, where the buffer drives the pad. A frame of six bits is {force, connect, enable, channel[2:0]} and also sets the mode and the connect line. The frames are listed below.

===============================  ==========================================================
Frame                            Result at the select edge and after the open interval
===============================  ==========================================================
4 bits {0, channel}              power-down, every channel open
4 bits {1, channel}              sense mode, channel connected
6 bits {force, connect, 0, ...}  power-down, every channel open
6 bits {0, 0, 1, channel}        sense mode, mux-side gate of the channel closed, node open
6 bits {0, 1, 1, channel}        sense mode, channel connected
6 bits {1, 0, 1, channel}        force mode, mux-side gate of the channel closed, node open
6 bits {1, 1, 1, channel}        force mode, channel connected to the forced pad
5 bits, 7 bits or more           read-back only, nothing changes
1 to 3 bits                      ignored
===============================  ==========================================================

Each channel has its select line, which closes its mux-side gate and releases its shunt, and a connect line common to all channels, which closes the node-side gate of the selected channel. In force mode the buffer's output stage is off with its bias on, and a force switch joins the core side of the pad network to the mux node, so the tester drives the mux node through the pad.

At the select edge of a frame that selects another channel, or of any 4-bit frame, every sel line and the connect line fall. In sense mode the new channel's sel line rises two sclk cycles later (the open interval), and the connect line follows the frame. A 6-bit frame for the channel that is already selected keeps its sel line, so its mux-side gate stays closed, and the connect line falls at once only if the frame clears it. The force switch opens at the select edge of any frame that leaves force mode, and the output stage turns off at the select edge of any frame that enters it. The other one of the two follows at the end of the open interval, so the output stage and the force switch are never on together, and both are off for two sclk cycles at every change of mode. A force frame that selects another channel raises the new channel's sel line, and the connect line if the frame sets it, two sclk cycles after the force switch has closed. The tester then pulls the mux node to its new level through the force switch before the channel's mux-side gate closes, because a mux node more than 0.6 V above the new node would forward-bias the channel's middle p-well into the node. A frame that leaves power-down keeps every channel open and the force switch off for 32 sclk edges, so that the reference starts and the buffer settles before a node is connected. A force frame that leaves power-down closes the force switch at the end of those 32 edges and raises its channel's sel line two cycles later.

The timing that the tester must give is listed below.

=================================================  ============================
Rule                                               Value
=================================================  ============================
sclk frequency                                     10 MHz or less
sclk edges with cs_n high after a frame            3 or more
the same, after a force frame to another channel   5 or more
the same, after a frame that leaves power-down     35 or more
sclk in power-down                                 held low
rst_n while VDD ramps                              held low
=================================================  ============================

During a frame sdo shifts out {ready, channel[2:0], force, connect} of the state before it, where ready is set once the open interval has ended and the lines hold the last frame's state, and force and connect give the state of those lines. A 4-bit reader sees {ready, channel[2:0]}, which is the same as before force mode was added. A frame of seven bits reads all six bits without changing anything. rst_n clears every flop asynchronously and leaves sense mode with nothing selected, and its release is synchronised to sclk by two flops. A frame may follow the release of rst_n with sclk stopped in between.

4 Electrical characteristics
============================

4.1 Conditions and sources
--------------------------

Every figure below is the worst over the corners that the table names: tt (1.80 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 85 C, low R and C). Rows that name a temperature also run at 0 C and at 85 C on every corner. Figures of the specification's rows come from one CI run, `signoff run signoff/mural.toml` in .ci/run, called the CI run below. In that run the drawn mux and buffer core is simulated as its extracted netlist with capacitance only (source "extracted"), and the bias reference, the pad network and the rail clamp as their schematics with estimated wire loads. Rows with samples give the worst of ten fixed-seed mismatch samples. Other figures come from recorded runs, each named by its make target, with its results under doc/records.

4.2 Specification rows
----------------------

The rows of the specification and of the project are listed below with their figures.

=================================  ==========  =====  =====  =====  ================  ====================
Row                                Limit       tt     ss     ff     Source            Run
=================================  ==========  =====  =====  =====  ================  ====================
function_typical                   5 mV max    0.261                extracted         CI run
function                           5 mV max    0.261  0.154  0.435  extracted         CI run
inl, 100 kohm, 10 samples          3 mV max    1.37   1.33   1.49   extracted         CI run
thd, 10 kHz 1.4 Vpp, 10 samples    -55 dB max  -58.9  -58.7  -59.0  extracted         CI run
isolation, 1 MHz                   60 dB min   88.2   88.4   87.9   extracted         CI run
settling to 1 mV, 0 C and 85 C     2 us max    0.92   1.03   0.90   extracted         CI run
phase_margin, 0 C and 85 C         55 deg min  71.3   73.3   68.6   extracted         CI run
leakage, 85 C                      500 pA max  348    305    426    extracted         CI run
test_current                       150 uA max  103.4                extracted         CI run
powerdown_current                  100 nA max  14.8                 extracted         CI run
startup, 0 C and 85 C              10 us max   0.65   0.94   0.81   extracted         CI run
model_settling                     15 % max    6.0    11.6   8.8    model, extracted  CI run
logic_bench                        0 max       0                    RTL               CI run
logic_reset                        0 max       0                    RTL               CI run
flow_violations                    0 max       0                    routed            CI run
flow_slack, 5 % derate             0 ns min    0.094                routed            CI run
unpowered_leakage (project), 85 C  500 pA max  43.1   38.1   53.2   extracted         CI run
buffer_operating_point (project)   41 min      41     41     41     schematic         CI run
buffer_open_loop_gain (project)    80 dB min   80.4   84.7   69.8   schematic         CI run
register_sel_glitches (project)    0 max       0                    routed            CI run
quiet_charge (project)             0.1 pC max  0.040  0.041  0.038  extracted         CI run
force_error (project)              1 mV max    0.002  0.006  0.143  extracted         CI run
esd_clamp (stretch), 10 ns rise    3.3 V max   2.58   2.69   2.52   extracted         CI run
pad_zap (stretch, project)         3.3 V max   3.10   3.16   3.09   extracted         CI run
=================================  ==========  =====  =====  =====  ================  ====================

The row buffer_open_loop_gain misses its limit at ff, 85 C and 1.88 V, where the output device leaves saturation within about 0.12 V of a rail. It stands in signoff/pending with its best figure and four recorded attempts (doc/records/buffer_open_loop_gain.rst). The inl row, which this gain feeds, is met at every corner. Units are those of the limit, and the register's rows and flow_slack are judged once, at their own corners.

The power-down figure contains about 7 nA from the 1 Tohm simulator shunts of its bench. The stretch rows gate nothing, and their pulse strikes the unpowered macro, whose VDD is not driven. The inl and thd rows take the worst of ten fixed-seed mismatch samples, which the devices added for force mode have drawn afresh, so they are not the samples of earlier releases.

4.3 Buffered path
-----------------

The figures of the path from a selected node to the pad are listed below. Offset is that of the whole path, which is not trimmed.

===================================  ===============  ===============  ===============  ====================================
Figure                               tt               ss               ff               Source, run
===================================  ===============  ===============  ===============  ====================================
offset, sigma of 300 samples, VDD/2  1.46 mV                                            schematic, make record-r2
offset, sigma of 300 samples, 0.3 V  2.39 mV                                            schematic, make record-r2
systematic offset over the range     0.18 to 0.34 mV  0.11 to 0.19 mV  0.29 to 0.91 mV  extracted, model bench in the CI run
unity-gain frequency, least          3.19 MHz         2.53 MHz         3.69 MHz         extracted, model bench in the CI run
slew rate up, down                   3.58, 3.45 V/us  2.40, 2.43 V/us  4.96, 5.34 V/us  extracted, model bench in the CI run
THD from 1 ohm, nominal              -70.8 dB         -70.1 dB         -72.2 dB         extracted, make record-r6
THD from 100 kohm, 64 periods        -68.5 dB         -66.9 dB         -69.2 dB         model, make record-model-thd
input capacitance of the buffer      0.53 to 0.93 pF  0.56 to 0.93 pF  0.52 to 0.93 pF  schematic, make record-r6
===================================  ===============  ===============  ===============  ====================================

.. figure:: inl.png

   INL of the buffered path against level, 100 kohm source, nominal sample at tt (make plots, linearity bench, extracted core).

.. figure:: thd_spectrum.png

   Spectrum of the pad for 10 kHz, 1.4 Vpp from 100 kohm into 10 pF over 64 coherent periods at tt (make record-model-thd and make plots, Verilog-A model).

.. figure:: settling.png

   Pad settling after the select edge for 1 V channel-to-channel steps from 10 kohm sources into 10 pF, tt at 27 C (make plots, settling bench, extracted core).

.. figure:: loop_gain.png

   Loop gain of the buffer with the selected channel and 10 pF at the pad, eight cases of source and level at tt and 27 C (make plots, stability bench, extracted core).

Noise is an estimate from .noise at the operating point of test mode, because ngspice devices are silent in transient and the register is not clocked while the pad is measured. It is mostly 1/f noise of the input pairs. The densities at the pad are listed below for channel 0 at mid-rail (make record-datasheet, extracted core).

=====================================  ============  ============  ============
Figure                                 tt            ss            ff
=====================================  ============  ============  ============
density at 1 kHz, 100 kohm source      261 nV/rtHz   260 nV/rtHz   264 nV/rtHz
density at 10 kHz, 100 kohm source     114 nV/rtHz   113 nV/rtHz   116 nV/rtHz
density at 100 kHz, 100 kohm source    71.5 nV/rtHz  71.0 nV/rtHz  74.6 nV/rtHz
macro alone at 100 kHz, source silent  59.0 nV/rtHz  59.6 nV/rtHz  60.1 nV/rtHz
10 Hz to 1 MHz, 100 kohm source        70.6 uV rms   70.3 uV rms   73.6 uV rms
10 Hz to 1 MHz, 10 kohm source         57.7 uV rms   58.1 uV rms   59.1 uV rms
=====================================  ============  ============  ============

The power-supply rejection from VDD to the pad, with channel 0 at mid-rail, is listed below (make record-datasheet, extracted core). It falls by about 20 dB a decade above about 2 kHz, so the tester's supply must be quiet above that frequency during a measurement.

==================  =======  =======  =======
Frequency           tt       ss       ff
==================  =======  =======  =======
DC                  71.1 dB  71.6 dB  70.6 dB
1 kHz               66.8 dB  66.4 dB  66.9 dB
100 kHz             28.9 dB  28.1 dB  29.5 dB
1 MHz               12.5 dB  11.6 dB  13.3 dB
least up to 10 MHz  6.9 dB   6.9 dB   6.9 dB
==================  =======  =======  =======

4.4 The pad as the tester sees it
---------------------------------

The buffer's loop is closed at the core side of the pad network, so the tester sees the network's series resistor behind a low output impedance. The figures below come from make record-datasheet (extracted core). In power-down the pad is a capacitance with a leakage of about a nanoampere or less, except at 85 C on the ff corner, where up to 234 nA flows out of the pad. With VDD at 0 V the pad's upper diodes conduct from about 0.2 V, so the tester must not force the pad while VDD is absent.

========================================================  ===============  =========================  =============
Figure                                                    tt               ss                         ff
========================================================  ===============  =========================  =============
output resistance, test mode, DC                          591 ohm          662 ohm                    522 ohm
output impedance, test mode, 1 MHz                        649 ohm          786 ohm                    549 ohm
output impedance, test mode, 10 MHz                       1.39 kohm        1.76 kohm                  1.14 kohm
capacitance, power-down                                   4.5 to 4.6 pF    4.9 to 5.0 pF              4.1 to 4.3 pF
current out of the pad, power-down, 0.1 V to VDD - 0.1 V  0.37 to 0.86 nA  0.04 nA out to 0.02 nA in  112 to 234 nA
capacitance, VDD at 0 V                                   2.2 to 2.4 pF    2.3 to 2.4 pF              2.2 to 2.4 pF
current into the pad, VDD at 0 V, pad at 0.1 V            13.2 nA          0.15 nA                    1.34 uA
current into the pad, VDD at 0 V, pad at 0.3 V            4.7 uA           0.28 uA                    49 uA
========================================================  ===============  =========================  =============

4.5 Loading of the monitored nodes
----------------------------------

A selected node sees the leakage of its own channel, of the seven open channels through the mux node, and of the buffer input. An open node sees the leakage of its first gate and of its shunt. The curve below gives the current drawn from node0 against its voltage (make record-datasheet, leakage_sweep bench, extracted core), with the other nodes at their nominal levels.

.. figure:: leakage.png

   Leakage into node0 against its voltage, selected and open, at 85 C on every corner and at 27 C at tt (make record-datasheet, extracted core).

=====================================  ========  ========  ========  ========
Figure                                 tt, 27 C  tt, 85 C  ss, 85 C  ff, 85 C
=====================================  ========  ========  ========  ========
node0 selected, worst from vss to VDD  4.0 pA    348 pA    305 pA    426 pA
node0 open, worst from vss to VDD      0.9 pA    42.2 pA   36.4 pA   52.8 pA
=====================================  ========  ========  ========  ========

A plain selection moves charge between the mux node and the new node, because the mux node keeps the level of the last node, or rests near vss while every channel is open. Section 5 gives the net charge of every channel on a plain and on a quiet selection. A 10 nA node needs the net charge over 10 nA to recover (up to about 180 us at ff), and a quiet selection shortens that to a few microseconds.

With VDD at 0 V node0 sources at most 53.2 pA at 85 C (unpowered_leakage row, ff, CI run). During a 10 us VDD ramp a live node can source up to 2.2 uA for a moment (make record-r7, schematic blocks).

4.6 Supply
----------

The supply current in each mode is listed below with sclk stopped (make record-datasheet, extracted core, register as its gate netlist on the kit's standard cells). The power-down current rises steeply with temperature. At ff and 85 C it is close to the current that flows out of the pad in power-down, which points to the low-threshold output PMOS (200 um wide) as its main source. The share of each device was not simulated. With sclk running at 10 MHz in power-down the register draws 3.92 uA at tt (make record-r8), which is why sclk must stay low.

===========================  =======  =======  ========
Mode                         tt       ss       ff
===========================  =======  =======  ========
test mode, channel selected  97.4 uA  72.7 uA  139.0 uA
power-down                   15.5 nA  11.8 nA  217.8 nA
power-down, sclk at 10 MHz   3.92 uA
===========================  =======  =======  ========

The bias reference starts within 10 us after a VDD ramp of 10 us or 1 ms and after an enable edge (startup row). The rail clamp holds VDD at 2.69 V or less while 1.33 A flows for 150 ns, with a 10 ns rise, into the unpowered macro (esd_clamp row). With a 2 ns rise VDD passes 3.3 V, so the stretch row fails for fast edges. The clamp draws at most 1.8 uA on 10 us ramps (make record-r12). The same pulse into or out of the pad of the unpowered macro leaves the pad between -0.98 V and 3.54 V and the core side of the pad network, the buffer's output and inverting input, between -0.73 V and 3.16 V (pad_zap row, CI run).

5 Force mode and quiet selection
================================

A plain selection moves charge between the mux node and the new node, up to about 1.5 pC (section 4.5), because the mux node keeps the level of the last node or rests near vss after power-down. A node of high impedance and little capacitance, such as the comparator divider, is then pulled towards the mux node's level. A quiet selection lets the tester charge the mux node and the channel's middle node to the node's level first, with the node still isolated, so that only the node-side gate switches when the node is connected.

The two frames and the tester's part are listed below for channel k. Times count from each frame's select edge, at 10 MHz.

======================  ====================================  ==================================================  ====================================================
Step                    Frame, lines                          Time                                                Tester
======================  ====================================  ==================================================  ====================================================
1 force                 {1, 0, 1, k}: output stage off        at the select edge                                  holds its level until the select edge
                        force switch closed                   after 2 sclk cycles (32 edges from power-down)      forces the pad to the expected level of node k, within 20 mV, through 10 kohm or less
                        sel k high                            2 sclk cycles after the force switch
                        mux node within 1 mV of the pad       5 us after the select edge (force_error row)
2 sense                 {0, 1, 1, k}: force switch open       at the select edge, 5 us or more after step 1       keeps its level or releases the pad
                        output stage on, connect high         after 2 sclk cycles                                 reads the pad once the buffer has settled
======================  ====================================  ==================================================  ====================================================

The force frame needs 5 or more trailing sclk edges with cs_n high (35 or more when it leaves power-down), and the sense frame 3 or more. The channel's mux-side gate closes two cycles after the force switch, so the tester has moved the mux node before the channel's middle node sees it. The middle node is the p-well of the node-side NMOS, which forward-biases into node k if the middle node is driven 0.6 V above it, so the force level must stay within 0.3 V above the level of node k once the channel's mux-side gate has closed. It may be any distance below.

The quiet-selection and force-mode figures are listed below (CI run, extracted core).

==========================================================================  ==========  =====  =====  =====
Figure                                                                      Limit       tt     ss     ff
==========================================================================  ==========  =====  =====  =====
quiet_charge, net charge into a 10 nA, 10 pF node, tester within 20 mV, pC  0.1 max     0.040  0.041  0.038
force_error, mux node against the pad 5 us after the select edge, mV        1 max       0.002  0.006  0.143
==========================================================================  ==========  =====  =====  =====

The quiet_charge row takes the worst of six quiet selections: channel 0 after power-down, channel 7 after a plain selection of channel 1, and channel 4 after a plain selection of channel 7, each with the tester 20 mV above and 20 mV below the node. With the tester above the node, 29 fC to 41 fC flows into the node, most of it the tester's error on the mux and middle capacitance. With the tester below, 15 fC to 21 fC is drawn from it, because the node-side gate's own injection and the error nearly cancel.

In force mode the pad sees the force switch, a T-switch of two gates with a grounded middle when open, in series with the pad network. The figures below come from make record-force-switch (doc/records/force_switch.txt, benches/force_switch.sp on the schematic buffer with the bias reference and the pad network).

=================================================================  =========  =========  =========
Figure                                                             tt         ss         ff
=================================================================  =========  =========  =========
force switch resistance, most from 0.1 V to VDD - 0.1 V            14.7 kohm  69.4 kohm  7.34 kohm
mux node within 1 mV after a 1.6 V tester step through 10 kohm     1.32 us    1.37 us    1.28 us
pad offset from the tester's 10 kohm source, muted output leakage  0.01 mV    0.00 mV    3.11 mV
supply current, sense mode, buffer and bias                        97.7 uA    73.4 uA    138.6 uA
supply current, force mode, buffer and bias                        46.3 uA    36.7 uA    57.7 uA
=================================================================  =========  =========  =========

At ff and 85 C the muted output PMOS still leaks about 300 nA into the core side, which the tester must sink. Through a 10 kohm source this moves the pad and the mux node 3 mV from the tester's setting, which the 20 mV allowance of a quiet selection covers. In sense mode the open force switch sees only the buffer's offset, and its off-leakage into the mux node is part of the leakage row.

The net charge of every channel on a plain and on a quiet selection is listed below (make record-r13, extracted core, 10 pF nodes fed by 10 nA, quiet selections with the tester 20 mV above each node, each channel after the one before it in the order 7, 2, 3, 4, 6, 1, 0, 5). A positive charge is drawn from the node and a negative one pushed into it.

=======  ============  ===========================  ======================  ========================  ===========  ===========
Channel  Level         Plain, after power-down, pC  Plain, on a change, pC  Quiet, pC                 Change from  Quiet after
=======  ============  ===========================  ======================  ========================  ===========  ===========
0        1.2 V         1.29 / 1.32 / 1.19           1.09 / 1.15 / 1.08      -0.038 / -0.040 / -0.037  channel 1    channel 1
1        0.4 V         -0.84 / -0.90 / -0.77        -1.12 / -1.03 / -1.18   -0.029 / -0.030 / -0.031  channel 7    channel 6
2        0.4 V         0.076 / 0.076 / 0.11         -1.29 / -1.16 / -1.38   -0.029 / -0.030 / -0.031  channel 7    channel 7
3        0.6 V         0.32 / 0.34 / 0.34           -0.99 / -0.82 / -1.09   -0.033 / -0.035 / -0.033  channel 7    channel 2
4        0.4 V         -0.14 / -0.16 / -0.098       -1.18 / -1.07 / -1.26   -0.029 / -0.030 / -0.031  channel 7    channel 3
5        VDD - 0.65 V  1.04 / 0.85 / 1.24           0.98 / 0.76 / 1.19      -0.038 / -0.039 / -0.037  channel 1    channel 0
6        0.5 V         -0.69 / -0.51 / -0.81        -1.04 / -0.93 / -1.11   -0.031 / -0.032 / -0.032  channel 7    channel 4
7        VDD - 0.2 V   1.50 / 1.33 / 1.69           1.61 / 1.45 / 1.79      -0.040 / -0.041 / -0.038  channel 1    power-down
=======  ============  ===========================  ======================  ========================  ===========  ===========

Each entry gives tt / ss / ff. A plain selection after power-down starts from a mux node near vss, and one on a change from the level of the channel named. The record's 100 us window after a plain selection ends before the nodes that moved most have recovered at 10 nA, so the record prints their recovery checks as failed. The quiet selections were checked to end connected in sense mode, and none failed.

6 Test register
===============

The register is synthesised and routed by the stock OpenROAD flow on the sky130_fd_sc_hd cells (`make flow`, scripts/flow_register.sh). The routed design is timed in OpenSTA with its extracted parasitics at a slow corner (ss, 100 C, 1.60 V, maximum RC) and a fast corner (ff, -40 C, 1.95 V, minimum RC), with a derate of 5% on every path, and simulated in Icarus with each corner's SDF. The figures below come from the CI run (flow bench).

============================================================  ========  ========
Figure                                                        Slow      Fast
============================================================  ========  ========
worst setup slack, 100 ns sclk period                         7.29 ns   9.00 ns
worst hold, recovery or removal slack                         0.175 ns  0.094 ns
latest switch-line change after the sclk edge, routed run     2.37 ns   0.86 ns
switch-line glitches in the routed gate-level run, 48 frames  0         0
============================================================  ========  ========

The routed register has 193 cells in 2152 um2 and no routing, antenna, slew or capacitance violation. The switch lines are sel[7:0], connect, force_on and mute, and a transition of any of them outside its window counts as a glitch. The timing assumes that the tester changes sdi, cs_n and rst_n on the falling edge of sclk and reads sdo on the falling edge, and that the switch lines and en settle within 10 ns of the rising edge.

7 Model
=======

The Verilog-A model of the buffered path (model/mural_path.va, described in doc/model.rst) is compiled by OpenVAF and holds one channel's on-resistance against level, the mux node's capacitance, the buffer's offset and gain against level, slew in each direction, two poles, a slow recovery branch of the input pairs, and the pad network. Its command bench extracts every parameter at the corner of the run from the drawn core (extracted), the bias reference and the pad network, then runs the settling case on the model and on the whole circuit. The agreement is listed below (model bench in make record-model-thd, the same figures as the CI run's model_settling).

=====================================  ===============  ===============  ===============
Figure                                 tt               ss               ff
=====================================  ===============  ===============  ===============
model settling, step up and down       0.942, 0.941 us  1.094, 1.086 us  0.888, 0.872 us
transistor settling, step up and down  0.896, 0.888 us  0.981, 1.025 us  0.896, 0.802 us
settle_error_pct                       6.0 %            11.6 %           8.8 %
=====================================  ===============  ===============  ===============

The model leaves out the charge that an opening channel injects into the mux node, the channels' off-leakage, mismatch and noise. Its THD figures therefore compare with nominal transistor runs, not with the worst of ten samples.

8 Operating rules
=================

The macro meets the figures of sections 4 and 5 only under the rules below.

* VDD is present whenever a monitored node is live, and ramps in 10 us or more. rst_n is held low while VDD ramps.
* The tester follows the frame rules of section 3, runs sclk at 10 MHz or less until the readback reads ready, and holds sclk low in power-down.
* The pad is loaded by the tester's 10 pF or less. With the standard pad it is never forced while VDD is absent, and section 10.4 gives the rules of the pad tolerant of 5.5 V.
* A node's source must supply the selection charge of section 5, or the tester waits for the node to recover before it measures.
* Every node stays between vss and VDD.
* In force mode the tester drives the pad only after the select edge of the force frame, when the output stage is already off, and through 10 kohm or less. Once a channel's mux-side gate is closed, the pad stays within 0.3 V above that channel's node.

9 Layout
========

The mux and buffer core measures 380 um by 241 um (91,560 um2 by signoff's measure). It is drawn by layout/mural_core.py from the device lines of the channel and buffer netlists, with the input pairs in common-centroid units and the node wires crossing the shielded mux bus at right angles. `signoff run signoff/mural_core.toml` finds no DRC error in the KLayout deck or in Magic and an LVS match.

.. figure:: layout.png

   The drawn core (make layout-png).

10 Pad variant tolerant of 5.5 V
================================

The macro can be built with mural_pad_hv in place of the dual-diode pad network, for a pad that a tester or a board may hold anywhere from 0 V to 5.5 V in every state, with VDD present, at 0 V or open. signoff/mural_hv.toml selects it as the schematic of mural_pad (cells/mural_pad_choice_hv.spice). Its port en is the register's enable, so the rest of the macro and the register protocol are unchanged.

10.1 Design
-----------

The pad has no diode to VDD. Two pd2nw diodes of 100 um2 each carry a discharge from the pad into a local ESD rail, two pw2nd diodes of 100 um2 each carry one out of the pad from vss, and a PMOS lets the rail follow the pad on a rising edge. A clamp of 2400 um of nfet_g5v0d10v5 at L = 2 um holds the rail. It is triggered by the rail's level alone. A string of PMOS diodes into two NMOS diodes sets a sense node, which fires the clamp's driver once the rail passes 6.6 V to 7.4 V and holds it, with a second string switched in, until the rail falls below 6.2 V to 6.7 V (benches/hv_esd.sp, pad network alone, ff at 85 C to ss at 0 C). The clamp has no slope trigger, so a tester edge up to 5.5 V leaves it off.

About 200 ohm of high-resistance poly (298 ohm at ss with high R) and a secondary diode lead to the switch. The switch joins the pad side to the buffer's output, and the buffer's loop stays closed on the core side, so no thin-oxide gate sees the pad. The switch has two branches, a PMOS of 1500 um (g5v0d10v5) whose n-well and gate follow the higher of the pad and VDD, and a native NMOS in series with a low-threshold NMOS of 400 um, which carries the middle of the range. A comparator opens the switch once the pad is 35 mV to 45 mV above VDD, and about 58 mV above it on a ramp of 0.37 V/us. The switch is also open in power-down and without VDD, and the core side is then held at vss. Switch and resistor measure at most 0.852 kohm from 0.1 V to VDD - 0.1 V at ss, 0 C and 0.356 kohm at tt (benches/hv_switch_resistance.sp, schematic).

10.2 States
-----------

The states of the variant are listed below with their figures. Currents are into the pad at 85 C, worst over the corners of the variant run (section 10.3).

.. list-table::
   :header-rows: 1

   * - State
     - VDD
     - Pad
     - Figure
   * - test mode
     - 1.62 V to 1.98 V
     - driven by the macro, 10 pF
     - every row of section 10.3
   * - test mode, pad overdriven
     - 1.62 V to 1.98 V
     - held by the tester, 0 V to 5.5 V
     - switch open from 35 mV to 45 mV above VDD, below that the buffer takes the tester's current
   * - power-down
     - 1.62 V to 1.98 V
     - 0 V to 5.5 V
     - at most 33.7 nA (ff, pad at 5.5 V)
   * - unpowered
     - 0 V, held or open
     - 0 V to 5.5 V
     - at most 30.4 nA (ff, VDD held at 0 V), and an open VDD rises to at most 0.048 V
   * - pad edges
     - any of the above
     - 0 V to 5.5 V in 100 ns
     - at most 76.2 nA 1 us after the edge (tt), clamp off
   * - ESD
     - unpowered
     - 1.33 A for 150 ns, both polarities
     - core side within -0.74 V and 2.46 V, pad within -0.98 V and 10.1 V

The curve below gives the pad current against the pad level in each state at 85 C (make plots-hv, schematic pad network with the drawn core extracted).

.. figure:: pad_current_hv.png

   Current into the pad of the variant against the pad level, in power-down and with VDD held at 0 V or open, at 85 C on every corner (make plots-hv).

10.3 Rows of the variant
------------------------

The rows of signoff/mural_hv.toml are listed below with their figures from one run of `signoff run signoff/mural_hv.toml`, called the variant run, in which the drawn core is simulated as its extracted netlist and the bias reference, the pad network and the rail clamp as schematics with estimated wire loads. The first eleven rows are those of section 4.2 through the variant, and the others belong to the variant alone.

==================================  ===========  =====  =====  =====
Row                                 Limit        tt     ss     ff
==================================  ===========  =====  =====  =====
function_typical                    5 mV max     0.264
function                            5 mV max     0.264  0.157  0.437
inl, 100 kohm, 10 samples           3 mV max     1.36   1.32   1.49
thd, 10 kHz 1.4 Vpp, 10 samples     -55 dB max   -58.9  -58.5  -59.1
isolation, 1 MHz                    60 dB min    88.1   88.3   87.9
settling to 1 mV, 0 C and 85 C      2 us max     0.92   1.02   0.89
phase_margin, 0 C and 85 C          55 deg min   67.9   70.1   64.8
test_current                        150 uA max   105.3
powerdown_current                   100 nA max   33.6
quiet_charge (project)              0.1 pC max   0.039  0.041  0.037
force_error (project)               1 mV max     0.003  0.006  0.082
hv_pad_current (project), 85 C      100 nA max   18.7   11.2   33.7
hv_vdd_lift (project), 85 C         0.3 V max    0.047  0.045  0.048
hv_pad_edge (project), 85 C         100 nA max   76.2   66.4   65.5
hv_device_stress (project)          1.98 V max   1.803  1.622  1.984
hv_gate_stress (project)            5.5 V max    5.500  5.500  5.500
hv_drain_stress (project)           10.5 V max   5.500  5.500  5.500
hv_pad_zap (stretch, project)       3.3 V max    2.46   2.40   2.44
==================================  ===========  =====  =====  =====

The row hv_device_stress misses its limit at ff by 4 mV. At ff the supply is 1.98 V itself, and the node-side gate driver of the selected channel passes VDD by 4 mV for about 100 ns as the switch opens while the tester ramps the pad through VDD in test mode. The row stands in signoff/pending with six recorded attempts and its best figure of 1.983 V (doc/records/hv_device_stress.rst). Every 5 V gate sits at exactly 5.5 V with the pad at 5.5 V, because the gates held at vss face the pad. The powerdown_current row includes the pad network's comparator and keepers, 33.6 nA against 14.8 nA with the standard pad. The stretch row hv_pad_zap gates nothing.

10.4 Rules for the tester and the board
---------------------------------------

The rules below add to those of section 8, which hold for both pads except where this table says otherwise.

.. list-table::
   :header-rows: 1

   * - Rule
     - Standard pad
     - Pad tolerant of 5.5 V
   * - pad level while VDD is absent
     - not forced, the pad's diodes conduct from about 0.2 V
     - 0 V to 5.5 V
   * - pad level in power-down
     - vss to VDD
     - 0 V to 5.5 V
   * - tester edges on the pad in power-down or without VDD
     - within the levels above
     - 0 V to 5.5 V in 100 ns or slower
   * - pad edges in test mode, while the buffer drives the pad
     - none
     - none
   * - selection changes while the tester holds the pad above VDD
     - not allowed, the pad must stay within the rails
     - none
   * - load in test mode
     - 10 pF or less
     - 10 pF or less

In test mode the tester may hold the pad above VDD, and the switch then opens. It must move the pad slowly there (the stress bench ramps at 0.1 V/us and 0.55 V/us) and must not change the selection. A step of the core side under the open switch lifts the switch's n-well and gate above the pad, and with the pad at 5.5 V that puts the gates of xgate_p and xgate_n, which sit at vss, above 5.5 V by 3.3 mV for a step of 1 us, 10.9 mV for 300 ns and 32.6 mV for 100 ns (benches/hv_core_step.sp at ff, 85 C, pad network alone).
