# Kauri receiver slice

Kauri is a 16 Gb/s NRZ receiver slice for the electrical side of a short-reach 850 nm optical module, designed
pre-layout on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and 0 to 85 °C. Detector photocurrent enters at the pad; a
transimpedance amplifier, a three-stage CTLE with staggered zeros and a two-stage limiting amplifier drive two
StrongARM slicers at half rate, and two TSPC 1:8 trees deliver a 16-bit word at 1 GHz to the logic, which will build
the 32-bit word at 500 MHz, check PRBS7 and PRBS15, train the codes and scan the eye. This release holds the whole
data path as first-cut transistors, carrying PRBS7 through the detector model error-free at every corner; the logic,
the model and training are not built yet.

## Block diagram

```
 detector model          pad
 I(t) -> RC ladder ---> [TIA half A]--+                                       +-> slicer E (CK) -> SR -> retime (CKB) -> 1:8 tree E -+
        480 fF 150 fF                 +-> CTLE1 -> CTLE2 -> CTLE3 -> LA1 -> LA2 +                                                      +-> d16[15:0] at 1 GHz
 replica 630 fF ------> [TIA half B]--+      ^ one code c[3:0]                  +-> slicer O (CKB) -> SR ------------------> 1:8 tree O -+
        mean DAC (9 bits) -^                                                          ^ trim E, trim O (8 bits each)
 clock 8 GHz, 50 ohm each side -> clock buffer -> switched-load delay line dly1..dly63 -> CK, CKB -> slicers, retime, dividers
 dividers from CK: 4 GHz, 2 GHz, 1 GHz (clk1g) and 500 MHz (clk500); bias from one 20 uA reference
```

## Blocks

Each block is one leaf subcircuit in `analog/`, drawn with `nmos_lvt` and `pmos_lvt` devices, resistors scaled by
`rfac` and capacitors by `cfac`, and 0.15 fF × `cfac` of wire load on every inner net (`cw`). The ASAP7 BSIM-CMG models
take junction areas and perimeters, so every device carries them. The parents `ctle.sp`, `la.sp`, `demux8.sp` and
`rx_lane.sp` only wire leaves.

| block | file | ports |
|---|---|---|
| TIA half (two; half B carries the 630 fF replica) | `analog/tia_half.sp` | `in out vb1 vb2 vdd vss`, parameter `creplica` |
| mean-current DAC, 9 bits | `analog/meandac.sp` | `out code8 … code0 ibias vdd vss` |
| bias from one 20 µA reference | `analog/bias.sp` | `iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac vdd vss` |
| CTLE stage (three in `ctle.sp`, one code) | `analog/ctle_stage.sp` | `inp inn outp outn c3 c2 c1 c0 vdd vss ibias` |
| Cherry-Hooper LA stage (two in `la.sp`) | `analog/la_stage.sp` | `inp inn outp outn vdd vss ibias` |
| StrongARM slicer with SR latch and signed 8-bit trim | `analog/slicer.sp` | `inp inn clk q qb trim7 … trim0 vdd vss` |
| TSPC flip-flop (retime of path E) | `analog/tspc_dff.sp` | `d clk q vdd vss` |
| TSPC 1:2 cell (seven in each `demux8.sp`) | `analog/tspc_demux2.sp` | `d clk q0 q1 vdd vss` |
| TSPC divider with reset (four) | `analog/tspc_div2.sp` | `clk rst q qb vdd vss` |
| clock buffer | `analog/clkbuf.sp` | `ckinp ckinn ckp ckn vdd vss` |
| differential switched-load delay line | `analog/delayline.sp` (written by `analog/generate_delayline.py`) | `inp inn outp outn dly1 … dly63 vdd vss` |
| lane | `analog/rx_lane.sp` | `vdd vss pad clkinp clkinn iref rst`, codes, `d15 … d0 clk1g clk500` |

Three ports differ from the plan. The delay line takes a thermometer code of 63 lines instead of `dly[5:0]`, so that
each step of the code switches exactly one load; the logic will decode its 6-bit code into these lines and move it
one step per clk500 cycle. The mean DAC takes its bias current from the bias block on `ibias`. The TIA has no PMOS
cascode, so that it keeps its headroom at 0.665 V.

PLACEHOLDER_RESULTS

## Commands

You need ngspice 45 with the ASAP7 models in `/opt/pdk/asap7`, Python 3 with `venv`, GNU make and `signoff`, the
project's sign-off tool. The Makefile builds its Python environment in `.venv` from `requirements.txt`.

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt, prints its figures and draws `doc/plots/eye_tt.png` |
| `make test` | runs the pytest suite, then `signoff run signoff/kauri.toml` over every bench and corner |
| `make detector` | runs the detector model at tt and draws `doc/plots/detector_tt.png` |
| `signoff sim signoff/kauri.toml BENCH --corner tt` | runs one bench at one corner |

`signoff` reads `signoff/kauri.toml`, which includes the locked limits in `signoff/kauri.limits.toml`, simulates
each bench at the corners its rows need, and judges every row. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every row that fails is listed in `signoff/pending` with its figure
and reason, and SIGNOFF FAIL means a row fails that is not listed there.

`.ci/run` installs what CI needs, prints `signoff/pending` and calls `make test`.

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | the findings of the plan's reviews, with their fixes and the runs that cover them |
| `doc/training.rst` | the rules that the training logic must keep, and the cases its bench must hold |
| `doc/failures.md` | each design failure met so far, with its cause and fix |
| `signoff/pending` | every row not met yet, and every part of the specification not built yet |
