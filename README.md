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

The table below holds every figure that has been measured so far. Rows that are not listed stand in signoff/pending with their reason.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_typical, worst pad error over eight channels, power-down and back | 5 mV | see the CI log (`sequence` bench) | tt | schematic | `signoff run signoff/mural.toml` |
| channel resistance peak (recorded, not a row) | 20 kohm | 18.9 kohm at 0.97 V | ss, 0 C, 1.62 V | schematic | benches/tswitch_resistance.sp |
| leakage into a selected node, mux alone (recorded) | 500 pA | 387 pA at VDD | ff, 85 C, 1.98 V | schematic | benches/tswitch_leakage.sp |
| leakage from node0 with VDD at 0 V (recorded) | 500 pA | 57.6 pA | ff, 85 C | schematic | benches/tswitch_unpowered.sp |

## 2 Use

The two commands below set up and run everything on a fresh machine of this kind. The first runs the main job, the whole-circuit sequence at the typical corner, and prints the worst pad error as `error_mv`. The second runs the tests and the whole sign-off, as CI does.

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
| benches/ | ngspice decks that signoff runs, and block benches |
| tools/ | sizing tables, measures, stimulus generator, gate-netlist converter |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failure notes |
