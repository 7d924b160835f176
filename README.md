# Pirel

Pirel is a pH-to-digital hard macro for an ingestible capsule, on IHP SG13G2 with sg13_lv devices. An EGFET source follower presents the sensor voltage to a first-order incremental ΔΣ converter, which converts it against 4·ΔVBE of a 5×5 npn13G2 PTAT core. Since the Nernst slope and ΔVBE are both proportional to absolute temperature, the pH count does not move with temperature. A second conversion of ΔVBE against the 120 mV between the bench references gives temperature. An 8-bit R-2R trim DAC on the reference follower's gate nulls the sensor offset at production trim.

```
 EG ──► fe ──FE_P/FE_N──┐
 TRIM[7:0] ─► trim_dac ─REFG─► fe        ┌──────────── sc_int ◄── VCM (bias)
 ptat_core ─VBE1/VBE24────────────────────┤  C_in, C_bg, C_ext, C_int, switches
 VRL, VRH ────────────────────────────────┘        │
                                            ota (chopped, SC CMFB) ─► comparator ─► BS
 CLK ─► clkgen ─► swlogic ◄── INT_RST, REF_SEL, CHOP ◄── sequencer (SystemVerilog) ◄── BS
 IBIAS ─► bias ─► every block                          └─► COUNT[12:0], DONE, BUSY
```

## Status

The sequencer, its d_cosim wrapper and the Python measurement code are built and tested. The analog blocks are not yet on transistors, so no conversion has run and every transistor row of the specification stands open in signoff/pending with its reason.

| figure | value | run | view |
|---|---|---|---|
| logic bench failures | 0 of 124590 checks | `signoff run signoff/pirel.toml`, bench logic | RTL in Icarus |
| unknown outputs after reset | 0 of 234 checks | `signoff run signoff/pirel.toml`, bench reset | RTL in Icarus |
| sequencer that never chops | caught (10419 failures) | fault seq_no_chop of the same run | RTL in Icarus |

## Sequencer

| pin | direction | use |
|---|---|---|
| clk | in | 32.768 kHz, a cycle opens at the rising edge (φ1 while high) |
| rst_n | in | asynchronous reset, active low |
| start | in | seen as a level while idle, so a held start converts back to back |
| mode | in | 0 pH, 1 temperature, latched at start into ref_sel |
| len[1:0] | in | 0, 1, 2 and 3 select 128, 1024, 4096 and 4096 cycles |
| bs | in | comparator bit, sampled at every rising edge |
| int_rst | out | integrator reset, high for cycle 0 |
| ref_sel | out | reference select, changes only in cycle 0 |
| chop | out | 0 for cycles 1 to N/2, 1 for the rest |
| done, busy | out | count valid, converting |
| count[12:0] | out | ones counted at the edges that open cycles 2 to N+1 |

In ngspice the sequencer runs through d_cosim (`simulation="ivlng"`) from build/rtl/pirel_seq_cosim.vvp, whose wrapper has one input vector {clk, rst_n, start, mode, len[1], len[0], bs} and one output vector {int_rst, ref_sel, chop, done, busy, count[12:0]}.

## Running it

The project needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `bash .ci/run` | installs what CI uses, builds the RTL, runs the tests (`make test`), runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make test` | builds the d_cosim image of the sequencer and runs the unit tests |
| `signoff sim signoff/pirel.toml BENCH --corner tt` | one bench at one corner while designing |

The main job, a pH 7 conversion on transistors at the typical corner, is not available yet because the analog blocks are not built.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | analog blocks, one SPICE subcircuit each |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and command benches of the sign-off |
| pirel/ | count-to-ratio code, DNL extraction, log reading and trim search |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| signoff/ | configuration, the copy of the locked limits, and the open items |
| doc/ | design review and design notes |
