# MURAL

MURAL is an analog test-access macro on SKY130. It brings any of eight nanoamp nodes of a battery-less sensor radio to one ESD-protected pad for the production tester. Each node reaches a shared mux node through a T-switch channel, two complementary transmission gates in series with a grounded NMOS shunt between them, the complementary switch of the low-voltage passive mixers in "Research on Battery-less Wireless Communication IC Systems" (Tokyo Institute of Technology doctoral thesis, 2015), Section 4.1.4. A rail-to-rail unity-gain buffer copies the mux node to the pad. A serial SystemVerilog test register selects the channel and keeps every channel open for two sclk cycles between selections.

```
 node0 ─┤ T-switch 0 ├─┐
   ...                 ├── mux ──┤+ buffer ├──┬── core ──┤ pad ESD ├── PAD ── tester, 10 pF
 node7 ─┤ T-switch 7 ├─┘         ┤-        │  │
              ▲ sel[7:0]          └─────────┼──┘
 sclk, sdi, cs_n, rst_n ─┤ test register ├── en ──┤ bias reference ├── ibias
 vdd ──┤ RC rail clamp ├── vss
```

## 1 Results

The table below gives the worst figure of each row of the specification at each corner, from `signoff run signoff/mural.toml` on the schematic with estimated wire loads (tt 1.80 V 27 C, ss 1.62 V 0 C, ff 1.98 V 85 C; rows with a temperature list run at both ends at every corner). Rows with samples give the worst of ten fixed-seed mismatch samples. Nothing is drawn yet, so no figure comes from an extracted layout, and no Verilog-A model exists yet. Rows marked unmet stand in signoff/pending, as do the parts not built yet.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_typical, worst pad error over eight channels, power-down and back | 5 mV | 0.042 mV | | | met |
| function, two channel changes | 5 mV | 0.042 mV | 0.026 mV | 0.211 mV | met |
| inl, 0.1 V to VDD - 0.1 V from 100 kohm, ten samples | 3 mV | 1.79 mV | 1.70 mV | 2.03 mV | met |
| thd, 10 kHz 1.4 Vpp from 100 kohm into 10 pF, ten samples | -55 dB | -54.3 dB | -53.1 dB | -58.8 dB | unmet at tt and ss |
| isolation at 1 MHz, schematic without wire coupling | 60 dB | 103.0 dB | 103.3 dB | 104.3 dB | met on the schematic |
| settling to 1 mV after the select edge, 0 C and 85 C | 2 us | 0.53 us | 0.69 us | 0.52 us | met |
| phase_margin, 10 kohm and 100 kohm sources, four levels, 0 C and 85 C | 55 deg | 57.4 deg | 63.3 deg | 49.95 deg | unmet at ff |
| leakage into a monitored node at 85 C, levels vss to VDD | 500 pA | 312 pA | 271 pA | 387 pA | met |
| test_current | 150 uA | 94.4 uA | | | met |
| powerdown_current, sclk held low | 100 nA | 10.8 nA | | | met |
| startup after 10 us and 1 ms ramps and an enable edge, 0 C and 85 C | 10 us | 0.83 us | 1.10 us | 0.63 us | met |
| unpowered_leakage (project row), node0 at 0.6 V and 1.2 V with VDD at 0 V, 85 C | 500 pA | 48.3 pA | 43.4 pA | 58.3 pA | met |
| esd_clamp (stretch), 1.33 A for 150 ns into the unpowered macro | 3.3 V | 2.42 V | 2.42 V | 2.52 V | under the limit, printed by .ci/run, see below |

`signoff run` does not judge the stretch row esd_clamp, because its bench strikes the unpowered macro and so never uses the corner's VDD, and the locked row gives no reason for that. The row stands in signoff/pending with a reason that starts with 'tool:', and .ci/run runs the same bench with `signoff sim signoff/mural.toml clamp --corner CORNER` at each corner, which gave the figures above.

The recorded runs below are kept outside CI (`make record-r1 record-r3 record-r5 record-r8`, results under doc/records, schematic).

| Run | Corner | Figure |
|---|---|---|
| channel resistance peak, 0.1 V to VDD - 0.1 V | ss | 18.9 kohm at 0.97 V (budget 20 kohm) |
| channel off-leakage, selected and open node | ff | 387 pA, 49 pA |
| buffer open-loop gain, least over 0.1 V to VDD - 0.1 V in 5 mV steps | ss, ff | 80.8 dB, 58.3 dB (budget 80 dB) |
| buffer alone phase margin, least over four levels | tt, ss, ff | 67.8, 72.4, 60.0 deg (budget 65 deg) |
| power-down current with sclk running at 10 MHz | tt | 2.52 uA |

## 2 Use

The two commands below set up and run everything on a fresh machine of this kind. The first builds the register and runs the main job, the whole-circuit sequence at the typical corner, and prints the pad error of each channel (`channel0_error_mv` to `channel7_error_mv`, `return_error_mv` after power-down) and the worst as `error_mv`. The second installs what the tests need, runs them and the whole sign-off, as CI does, and prints signoff/pending.

```
make sequence
bash .ci/run
```

The project needs `signoff`, the sign-off command installed on this machine. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs ngspice with XSPICE d_cosim, Icarus Verilog, Yosys and the SKY130 PDK under $PDK_ROOT, which this kind of machine provides. .ci/run installs pytest and numpy from PyPI.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and mural_analog, the level above |
| rtl/, tb/ | the test register and its self-checking testbench |
| benches/ | ngspice decks that signoff runs, block benches, and benches/records.toml for the recorded runs |
| tools/ | sizing tables, measures, stimulus generator, gate-netlist converter |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, recorded runs |
| tests/ | pytest cases of the measures and the netlist converter, planted faults |
