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

## Results

Every figure below comes from the schematic, simulated by `signoff run signoff/kauri.toml` (the second half of
`make test`) in CI on 2026-12-21, at the lane's hand-set codes; no figure comes from a model. A blank cell is a
corner the row does not hold at, and a dash is a figure not measured yet. "(own)" marks the project's own rows,
added from the design review. You can run one bench at one corner with
`signoff sim signoff/kauri.toml BENCH --corner CORNER`. `doc/results_table.py` writes the table from the figures and
verdicts that the last `signoff run` left in `build/signoff/kauri`. The lane compares 127 bits of PRBS7 after a 64-bit
preamble at each corner, with no noise, jitter or mismatch, so its error count shows that the lane carries data,
not a low error rate.

<!-- results: written by doc/results_table.py -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | bench |
|---|---|---|---|---|---|---|---|---|---|
| detector_loss_8g | ≥ 16 and ≤ 16.5 | dB | – | – | – | – | – | pending: tool: the detector model is a passive channel with no supply, so its deck never uses {vdd}, and the tool asks for a reason that the locked row cannot carry; tests/test_detector.py runs the deck at every corner: 16.27 dB at all five | `detector` |
| detector_slope | ≥ 5 and ≤ 10 | dB/decade | – | – | – | – | – | pending: tool: as detector_loss_8g; tests/test_detector.py gives 7.52 dB/decade at all five corners | `detector` |
| detector_pulse_vs_fft | ≤ 5 | % | – | – | – | – | – | pending: tool: as detector_loss_8g; tests/test_detector.py gives 0.013 % at all five corners | `detector` |
| prbs7_errors | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | met | `lane` |
| prbs7_errors_typical | ≤ 0 | bits | 0 |  |  |  |  | met | `lane` |
| prbs7_bits | ≥ 127 | bits | 127 | 127 | 127 | 127 | 127 | met | `lane` |
| eye_height | ≥ 50 | mVppd |  | 254.9 | 279.9 |  |  | met | `lane` |
| eye_width | ≥ 0.5 | UI |  | 0.732 | 0.712 |  |  | met | `lane` |
| latency | ≤ 6 | ns | – | – | – | – | – | pending: the logic (2:1 capture, 500 MHz register) and its d_cosim bridge are not built yet | `lane` |
| energy | ≤ 1.2 | pJ/bit | 0.3026 |  |  |  |  | met | `lane` |
| model_agreement | ≤ 20 | % | – | – | – | – | – | pending: the bit-by-bit model is not built yet | `lane` |
| wireload_prbs7_errors | ≤ 0 | bits | – | – | – | – | – | pending: the wireload lane (every wire load doubled) is not built yet | `wireload` |
| wireload_prbs7_bits | ≥ 127 | bits | – | – | – | – | – | pending: the wireload lane is not built yet | `wireload` |
| wireload_eye_height | ≥ 50 | mVppd |  | – | – |  |  | pending: the wireload lane is not built yet | `wireload` |
| wireload_eye_width | ≥ 0.5 | UI |  | – | – |  |  | pending: the wireload lane is not built yet | `wireload` |
| wireload_latency | ≤ 6 | ns | – | – | – | – | – | pending: the wireload lane and the logic are not built yet | `wireload` |
| wireload_energy | ≤ 1.2 | pJ/bit | – |  |  |  |  | pending: the wireload lane is not built yet | `wireload` |
| ctle_peaking_low | ≤ 3 | dB |  | 1.524 | 1.178 |  |  | met | `ctle` |
| ctle_peaking_high | ≥ 15 | dB |  | 26.46 | 24.02 |  |  | met | `ctle` |
| meandac_full_scale | ≥ 300 | uA | 541.6 | 515.9 | 529.9 | 564.6 | 579.9 | met | `meandac` |
| offset_after_trim | ≤ 12 | mV | – | – | – | – | – | pending: the mismatch bench (seeds 1 to 32 with delvtrand and a trim search) is not built yet | `offset` |
| offset_before_trim | reported | mV | – | – | – | – | – | reported (stretch) | `offset` |
| offset_seeds | ≥ 32 | seeds | – | – | – | – | – | pending: the mismatch bench is not built yet | `offset` |
| training_time | ≤ 100 | us | – | – | – | – | – | pending: the training logic and the model are not built yet | `model` |
| ber_at_100uapp | ≥ 12 | -log10(BER) | – | – | – | – | – | reported (stretch) | `model` |
| logic_failures | ≤ 0 | tests | – |  |  |  |  | pending: the logic and its self-checking cocotb bench are not built yet | `logic` |
| logic_tests | ≥ 10 | tests | – |  |  |  |  | pending: the logic's bench is not built yet | `logic` |
| logic_reset_unknowns | ≤ 0 | outputs | – |  |  |  |  | pending: the logic's reset test in Icarus is not built yet | `logic` |
| flow_setup_slack | ≥ 0 | ns | – |  |  |  |  | pending: the logic's OpenROAD flow script is not built yet | `flow` |
| flow_hold_slack | ≥ 0 | ns | – |  |  |  |  | pending: the flow script is not built yet | `flow` |
| flow_drc | ≤ 0 | violations | – |  |  |  |  | pending: the flow script is not built yet | `flow` |
| flow_derate | ≥ 5 | % | – |  |  |  |  | pending: the flow script and its constraints are not built yet | `flow` |
| flow_clk500_period | ≤ 2 | ns | – |  |  |  |  | pending: the flow's constraints are not built yet | `flow` |
| flow_clk1g_period | ≤ 1 | ns | – |  |  |  |  | pending: the flow's constraints are not built yet | `flow` |
| demux_setup_margin (own) | ≥ 15 | ps | 28.46 |  |  |  |  | met | `demux` |
| demux_hold_margin (own) | ≥ 15 | ps | 40.1 |  |  |  |  | met | `demux` |
| delay_range (own) | ≥ 94 | ps | 119.4 | 121.1 | 140.5 | 112.6 | 128.3 | met | `clock` |
| delay_step (own) | ≤ 5 | ps | 1.933 | 1.966 | 2.303 | 1.825 | 2.079 | met | `clock` |
| delay_monotonic (own) | ≥ 0.1 | ps | 1.827 | 1.863 | 2.152 | 1.722 | 1.95 | met | `clock` |
| delay_walk_slips (own) | ≤ 0 | slips | 0 | 0 | 0 | 0 | 0 | met | `delaystep` |
| tia_ctle1_headroom (own) | ≥ 0 | mV | 53.37 | 61.9 | 39.59 | 45.04 | 37.11 | met | `headroom` |
| meandac_range (own) | ≥ 450 | uA | 541.6 | 515.9 | 529.9 | 564.6 | 579.9 | met | `meandac` |
| meandac_lsb (own) | ≤ 1.5 | uA | 1.075 | 1.023 | 1.054 | 1.121 | 1.155 | met | `meandac` |
| meandac_monotonic (own) | ≥ 0.01 | uA | 1.039 | 0.9903 | 1.01 | 1.084 | 1.105 | met | `meandac` |
| slicer_trim_step (own) | ≤ 2.5 | mV | 1.817 | 1.603 | 1.613 | 2.028 | 1.982 | met | `slicer` |
| slicer_trim_range (own) | ≥ 0 | mV | 24.57 | 0.5431 | 1.856 | 50.14 | 47.39 | met | `slicer` |
| slicer_resolution (own) | ≤ 45 | ps | 26.99 | 36.35 | 36.14 | 20.67 | 20.9 | met | `slicer` |
| lane_sampling_offset (own) | ≥ -0.1 and ≤ 0.1 | UI | 0.01226 | 0.009674 | -0.01559 | 0.01353 | 0.008423 | met | `lane` |
| lane_eye_centre (own) | ≥ -10 and ≤ 10 | % | 0.548 | 0.8928 | 1.887 | 3.464 | 7.22 | met | `lane` |
<!-- end of results -->

The eye at the slicer inputs at tt, drawn by `make lane` from `signoff sim` of the same netlist (its figures equal
those of CI's run), and the detector model's response, drawn by `make detector`:

![Eye at the slicer inputs at tt](doc/plots/eye_tt.png)
![Detector model response](doc/plots/detector_tt.png)

The plan's first-cut budgets, against the schematic at tt unless named:

| block | budget | first cut |
|---|---|---|
| TIA | at least 8 GHz at ss | 9.4 GHz at ss_cold and 8.2 GHz at ss_hot at 150 uA mean, but 7.5 GHz at ss_hot at 300 uA mean |
| TIA | 60 to 80 mVppd at 200 uApp | 56 mVppd at tt |
| TIA | input noise to 12 GHz, reported | 1.78 to 2.39 uArms over the corners, against the stretch figure of 1.5 |
| offsets of TIA, CTLE and LA at the TIA input | within 25 uA sigma | not measured; a hand estimate from the pair sizes gives about 110 uA for the CTLE at code 15 and 135 uA for the LA |

The TIA figures come from the `tia` bench, which no row uses, so `signoff run` does not run it; run it with
`signoff sim signoff/kauri.toml tia --corner CORNER`. The other blocks meet their power budgets: the CTLE takes 0.41
to 0.75 mW for three stages, the LA 0.72 mW a stage at tt, each slicer under 0.05 mW, and the whole lane 0.25 to
0.38 pJ/bit over the corners.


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
