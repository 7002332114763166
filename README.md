# Kauri receiver slice

Kauri is a 16 Gb/s NRZ receiver slice for the electrical side of a short-reach 850 nm optical module, designed
pre-layout on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and 0 to 85 °C. Detector photocurrent enters at the pad; a
transimpedance amplifier, a three-stage CTLE with staggered zeros and a two-stage limiting amplifier drive two
StrongARM slicers at half rate, and two TSPC 1:8 trees deliver a 16-bit word at 1 GHz to the logic, which builds the
32-bit word at 500 MHz, checks PRBS7 and PRBS15, trains the codes on PRBS7 (training fails on PRBS15) and scans
the eye. The trained codes hold at the temperature and supply at which training ran, so train again after either
moves. An 8-bit offset DAC at the LA's input, set while an autozero switch shorts CTLE2's inputs, cancels the
offsets of every stage after CTLE1 at the CTLE code in use, so the mean DAC at the pad carries only the mean
photocurrent and the TIA's own offset.

The lane trains itself. Each lane run measures the blocks at its corner, fits the bit-by-bit model to them, trains
the SystemVerilog logic against that model in cocotb, and then runs the transistor lane on exactly the codes that the
logic found, through the logic's own 2:1 stage and 500 MHz register in ngspice's `d_cosim`. No code is set by hand.
On ASAP7 nothing analog is drawn, so the stand-in for layout is the `wireload` bench: the same lane, measured, fitted,
trained and run with every wire load doubled. The logic goes through the stock OpenROAD flow on ASAP7, constrained
as the lane clocks it, and `make scan` draws the trained lane's eye from the logic's own two-dimensional margin scan.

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
`rfac` and capacitors by `cfac`, and 0.15 fF × `cfac` × `wireload` of wire load on every inner net (`cw`), where
`wireload` is 1 except in the `wireload` bench and `make wireload`, which set it to 2. The ASAP7 BSIM-CMG models
take junction areas and perimeters, so every device carries them. The parents `ctle.sp`, `la.sp`, `demux8.sp` and
`rx_lane.sp` only wire leaves.

| block | file | ports |
|---|---|---|
| TIA half (two; half B carries the 630 fF replica) | `analog/tia_half.sp` | `in out vb1 vb2 vdd vss`, parameter `creplica` |
| mean-current DAC, 9 bits | `analog/meandac.sp` | `out code8 … code0 ibias vdd vss` |
| bias from one 20 µA reference | `analog/bias.sp` | `iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vdd vss` |
| CTLE stage (three in `ctle.sp`: CTLE1 and CTLE2 on the one code, CTLE3 held at code 0, as the guide Front end gives) | `analog/ctle_stage.sp` | `inp inn outp outn c3 c2 c1 c0 vdd vss ibias`, parameters `rdeg`, `cdeg`, `rfilter`, `cfilter` |
| autozero switch across CTLE2's inputs (in `ctle.sp`) | `analog/autozero.sp` | `inp inn enable vdd vss` |
| offset DAC at the LA's input, signed 8 bits (in `la.sp`) | `analog/offsetdac.sp` | `outp outn code7 … code0 ibias vdd vss` |
| Cherry-Hooper LA stage (two in `la.sp`) | `analog/la_stage.sp` | `inp inn outp outn vdd vss ibias` |
| StrongARM slicer with SR latch and signed 8-bit trim | `analog/slicer.sp` | `inp inn clk q qb trim7 … trim0 vdd vss` |
| TSPC flip-flop (retime of path E) | `analog/tspc_dff.sp` | `d clk q vdd vss` |
| TSPC 1:2 cell (seven in each `demux8.sp`) | `analog/tspc_demux2.sp` | `d clk q0 q1 vdd vss` |
| TSPC divider with reset (four) | `analog/tspc_div2.sp` | `clk rst q qb vdd vss` |
| clock buffer | `analog/clkbuf.sp` | `ckinp ckinn ckp ckn vdd vss` |
| differential switched-load delay line | `analog/delayline.sp` (written by `analog/generate_delayline.py`) | `inp inn outp outn dly1 … dly63 vdd vss` |
| lane | `analog/rx_lane.sp` | `vdd vss pad clkinp clkinn iref rst`, codes (CTLE, mean DAC, trims, offset, autozero, delay lines), `d15 … d0 clk1g clk500` |

Three ports differ from the plan. The delay line takes a thermometer code of 63 lines instead of `dly[5:0]`, so that
each step of the code switches exactly one load; the logic decodes its 6-bit code into these lines and moves it
one step per clk500 cycle. The mean DAC takes its bias current from the bias block on `ibias`. The TIA has no PMOS
cascode, so that it keeps its headroom at 0.665 V.

## Logic

The logic in `rtl/` is synthesisable SystemVerilog under the top `rx_logic`, one module a file. It runs on clk500,
with its 2:1 stage `rx_deser2` on clk1g. The reset enters each clock domain through its own synchroniser.

| module | file | what it does |
|---|---|---|
| reset synchroniser (one a clock) | `rtl/rst_sync.sv` | asserts the reset at once and releases it on its clock's second edge |
| 2:1 deserialiser | `rtl/rx_deser2.sv` | two 16-bit words at 1 GHz to the 32-bit word registered at 500 MHz |
| PRBS checker | `rtl/prbs_chk.sv` | PRBS7 or PRBS15, 32 bits a cycle, self-seeding, saturating error counts per slicer; loses lock after 16 errored words in a row |
| signal monitor | `rtl/signal_monitor.sv` | free-running windows of 128 words that flag light lost when the ones fall outside the lock step's limits |
| window counter | `rtl/win_count.sv` | windows of 128 or 64 words after 16 of settling: errors and ones of each slicer |
| offset calibration | `rtl/offset_cal.sv` | offset DAC with autozero, coarse and fine mean DAC, coarse and fine trims |
| CTLE search | `rtl/ctle_search.sv` | upper and lower offset edges at every code, error-free edges at the two widest, keeps the widest extrapolated to 1e-12 at its own centre |
| delay search | `rtl/delay_search.sv` | lock attempts and delay centring, with the rule for delay code 0 |
| delay control | `rtl/delay_ctl.sv` | 6-bit code to 63 thermometer lines, one line a clk500 cycle |
| scan sequencer | `rtl/scan_seq.sv` | bathtub and trim edges at every delay code, kept in a ring of 64 entries that reads of SCAN_ERRORS rotate |
| control | `rtl/rx_ctrl.sv` | the training sequence, a time-out on every step, a status that names the failing step |
| registers | `rtl/rx_regs.sv` | APB3 registers, codes with override bits, status with sticky loss-of-lock and loss-of-signal bits, counters, scan results read in delay-code order |

The registers are in `doc/registers.rst` and the training sequence, its rules and its worst-case time in
`doc/training.rst`.

## Results

Every figure in the table below comes from `signoff run signoff/kauri.toml` (the second half of `make test`) in CI
on 2026-12-22 at commit 5d19e19, which ended SIGNOFF OPEN. The analog rows come from the schematic. `training_time` and `ber_at_100uapp` come
from the lane model fitted to the schematic's block benches in the same run, the `logic_*` rows from the logic's
cocotb bench in Icarus, and the `flow_*` rows from the OpenROAD flow's own reports on the routed logic. The lane
runs on the codes that the logic trained on that model at each corner. A blank cell is a corner the row does not
hold at, and a dash is a figure
not measured yet. "(own)" marks the project's own rows, added from the design reviews and the crossed corners. You
can run one bench at one corner with `signoff sim signoff/kauri.toml BENCH --corner CORNER`. `doc/results_table.py`
writes the table from the figures and verdicts that the last `signoff run` left in `build/signoff/kauri`. The lane
compares 127 bits of PRBS7 after a 32- to 63-bit preamble at each corner, with no noise, jitter or mismatch, so its
error count shows that the lane carries data, not a low error rate.

<!-- results: written by doc/results_table.py -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | bench |
|---|---|---|---|---|---|---|---|---|---|
| detector_loss_8g | ≥ 16 and ≤ 16.5 | dB | 16.27 | 16.27 | 16.27 | 16.27 | 16.27 | met | `detector` |
| detector_slope | ≥ 5 and ≤ 10 | dB/decade | 7.52 | 7.52 | 7.52 | 7.52 | 7.52 | met | `detector` |
| detector_pulse_vs_fft | ≤ 5 | % | 0.013 | 0.013 | 0.013 | 0.013 | 0.013 | met | `detector` |
| prbs7_errors | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | met | `lane` |
| prbs7_errors_typical | ≤ 0 | bits | 0 |  |  |  |  | met | `lane` |
| prbs7_bits | ≥ 127 | bits | 127 | 127 | 127 | 127 | 127 | met | `lane` |
| eye_height | ≥ 50 | mVppd |  | 308.5 | 311.6 |  |  | met | `lane` |
| eye_width | ≥ 0.5 | UI |  | 0.7309 | 0.798 |  |  | met | `lane` |
| latency | ≤ 6 | ns | 2.123 | 2.163 | 2.175 | 2.087 | 2.099 | met | `lane` |
| energy | ≤ 1.2 | pJ/bit | 0.328 |  |  |  |  | met | `lane` |
| model_agreement | ≤ 20 | % | 2.741 | 5.223 | 4.095 | 0.9928 | 12.56 | met | `lane` |
| wireload_prbs7_errors | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | met | `wireload` |
| wireload_prbs7_bits | ≥ 127 | bits | 127 | 127 | 127 | 127 | 127 | met | `wireload` |
| wireload_eye_height | ≥ 50 | mVppd |  | 306.6 | 311.4 |  |  | met | `wireload` |
| wireload_eye_width | ≥ 0.5 | UI |  | 0.712 | 0.7966 |  |  | met | `wireload` |
| wireload_latency | ≤ 6 | ns | 2.133 | 2.178 | 2.192 | 2.095 | 2.102 | met | `wireload` |
| wireload_energy | ≤ 1.2 | pJ/bit | 0.3364 |  |  |  |  | met | `wireload` |
| ctle_peaking_low | ≤ 3 | dB |  | 2.352 | 2.06 |  |  | met | `ctle` |
| ctle_peaking_high | ≥ 15 | dB |  | 22.9 | 20.8 |  |  | met | `ctle` |
| meandac_full_scale | ≥ 300 | uA | 541.2 | 513.9 | 527.6 | 564.6 | 579.8 | met | `meandac` |
| offset_after_trim | ≤ 12 | mV | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | met | `offset` |
| offset_before_trim | reported | mV | 42 | 42 | 42 | 42 | 42 | reported (stretch) | `offset` |
| offset_seeds | ≥ 32 | seeds | 32 | 32 | 32 | 32 | 32 | met | `offset` |
| training_time | ≤ 100 | us | 57.49 | 52.66 | 50.37 | 48.54 | 37.27 | met | `model` |
| ber_at_100uapp | ≥ 12 | -log10(BER) | 5.866 | 7.496 | 6.56 | 4.099 | 4.287 | reported (stretch) | `model` |
| logic_failures | ≤ 0 | tests | 2 |  |  |  |  | pending: 2 of 32 logic bench cases fail on the front end for margin, both listed misses: the kept CTLE code 14 lies 5 from the model's best at 1e-12, code 9, at phase 0 (as ctle_code_distance), and a mean photocurrent of 641 uA, past the mean DAC's 541 uA, ends "mean DAC at a rail" in step 3, not step 1, because step 1's coarse search crossed at mean DAC code 486. Both passed on the first front end with the first search, where the kept-code case did not exist; the lighter detector's case in tests/logic/test_logic_keep_lock_fault.py keeps code 6 against the best 4 and is marked as an expected failure | `logic` |
| logic_tests | ≥ 10 | tests | 32 |  |  |  |  | met | `logic` |
| logic_reset_unknowns | ≤ 0 | outputs | 0 |  |  |  |  | met | `logic` |
| flow_setup_slack | ≥ 0 | ns | 0.2485 |  |  |  |  | met | `flow` |
| flow_hold_slack | ≥ 0 | ns | 0.01658 |  |  |  |  | met | `flow` |
| flow_drc | ≤ 0 | violations | – |  |  |  |  | pending: the flow bench does not run the platform's KLayout DRC deck, so drc_errors is not printed; the detailed router leaves 0 violations. The deck did not finish on this block: it stayed in rule ACTIVE.W.2 until the out-of-memory killer stopped it at 15.8 GB after 36.8 CPU-minutes (flat), and stalled in the same rule in KLayout's hierarchical and tiled modes. It flags 41 errors on the platform's own gcd example, in stock cells, cell abutments and the power grid's vias (guide Logic flow, section Limits; failure notes, Logic flow) | `flow` |
| flow_derate | ≥ 5 | % | 5 |  |  |  |  | met | `flow` |
| flow_clk500_period | ≤ 2 | ns | 2 |  |  |  |  | met | `flow` |
| flow_clk1g_period | ≤ 1 | ns | 1 |  |  |  |  | met | `flow` |
| demux_setup_margin (own) | ≥ 15 | ps | 33.12 |  |  |  |  | met | `demux` |
| demux_hold_margin (own) | ≥ 15 | ps | 38.93 |  |  |  |  | met | `demux` |
| delay_range (own) | ≥ 94 | ps | 119.4 | 121.1 | 140.5 | 112.6 | 128.3 | met | `clock` |
| delay_step (own) | ≤ 5 | ps | 1.933 | 1.966 | 2.303 | 1.825 | 2.079 | met | `clock` |
| delay_monotonic (own) | ≥ 0.1 | ps | 1.827 | 1.863 | 2.152 | 1.722 | 1.95 | met | `clock` |
| delay_walk_slips (own) | ≤ 0 | slips | 0 | 0 | 0 | 0 | 0 | met | `delaystep` |
| tia_ctle1_headroom (own) | ≥ 0 | mV | 50.87 | 14.73 | 18.87 | 42.45 | 40.09 | met | `headroom` |
| meandac_range (own) | ≥ 450 | uA | 541.2 | 513.9 | 527.6 | 564.6 | 579.8 | met | `meandac` |
| meandac_lsb (own) | ≤ 1.5 | uA | 1.077 | 1.024 | 1.056 | 1.123 | 1.157 | met | `meandac` |
| meandac_monotonic (own) | ≥ 0.01 | uA | 1.033 | 0.9646 | 0.9835 | 1.081 | 1.102 | met | `meandac` |
| slicer_trim_step (own) | ≤ 2.5 | mV | 1.964 | 1.743 | 1.728 | 2.246 | 2.181 | met | `slicer` |
| slicer_trim_range (own) | ≥ 0 | mV | 48.97 | 20.97 | 22.25 | 77.91 | 74.69 | met | `slicer` |
| slicer_resolution (own) | ≤ 45 | ps | 25.3 | 33.82 | 32.99 | 19.42 | 21.45 | met | `slicer` |
| lane_sampling_offset (own) | ≥ -0.1 and ≤ 0.1 | UI | -0.04312 | -0.01335 | -0.02706 | -0.04463 | -0.008706 | met | `lane` |
| lane_eye_centre (own) | ≥ -10 and ≤ 10 | % | 0.5057 | 0.577 | 0.4383 | 0.01214 | -2.873 | met | `lane` |
| model_agreement_la_input (own) | ≥ -20 and ≤ 20 | % | 1.063 | 2.911 | 1.567 | 0.2105 | 0.5321 | met | `lane` |
| ber_at_200uapp (own) | ≥ 12 | -log10(BER) | 9.684 | 13.41 | 8.475 | 5.732 | 3.782 | pending: the model's BER estimate at 200 uApp on the trained codes, with the whole chain's noise from its .noise and 1 ps rms jitter, misses 1e-12 at four corners: -log10 BER 9.7 at tt, 8.5 at ss_hot, 5.7 at ff_cold and 3.8 at ff_hot, and meets it at ss_cold with 13.4 (model bench, schematic blocks, CI of commit 4b49941); the swing that reaches 1e-12 is 230.1 uApp at tt, 183.4 at ss_cold and 257.7 at ss_hot, and more than 300 at ff, against 2.3 to 5.2 before the redesign. The fast corners lose it to noise above 12 GHz, which no band limit holds: the chain's band is 12 to 14 GHz there. Three attempts (failure notes, Front end for margin): the redesign (TIA Rf 450 ohm, CTLE at twice the width, half B filtered), a band-limit capacitor at CTLE3 (dropped: the pole moves 2.25 times with rfac x cfac), CTLE3 on the code with lower zeros in CTLE1 and CTLE2. The bound behind an ideal equaliser is Q 6.81 at ss_hot with both TIA halves' noise and Q 9.5 with half A's alone (bound analysis) | `model` |
| ctle_code_distance (own) | ≤ 1 | codes | 5 | 3 | 2 | 1 | 7 | pending: the CTLE search keeps a code 5 from the model's best at 1e-12 at tt (14 against 9), 3 at ss_cold (14 against 11), 2 at ss_hot (13 against 11) and 7 at ff_hot (5 against 12); 1 at ff_cold (model bench, CI of commit 4b49941). The search's two finalists come from the 4e-3 contour, whose opening grows with the code while the noise grows too, so the best code at 1e-12 is not among them; zero-error probes at every code would pass the 100 us of training_time (training guide, Time) | `model` |
| offset_coverage (own) | ≥ 0 | mV | 39.95 | 8.236 | 31.23 | 29.61 | 32.94 | met | `chainoffset` |
| detector_training (own) | ≤ 0 | cases | 0 |  |  |  | 1 | pending: at ff_hot the model's training on the slope_5db detector (5 dB per decade, 16.3 dB at 8 GHz) ends in "no open eye at any code" in step 5; slope_10db and the lighter detector end done there, and all three at tt (model bench). The fast corner's codes already sit near the top of the CTLE's range on the specification's detector, and the 5 dB per decade tail needs more low-frequency boost still; the CTLE's range was not widened in this work | `model` |
| slicer_trim_range_low_passives (own, at cfac=0.8 rfac=0.8) | ≥ 0 | mV |  | 11.25 | 13.91 |  |  | met | `slicer` |
| slicer_trim_range_low_supply (own, at vdd=0.665) | ≥ 0 | mV |  |  |  |  | 18.1 | met | `slicer` |
| la_gain_low_passives (own, at cfac=0.8 rfac=0.8) | ≥ 20 | dB |  | 26.59 | 22.53 |  |  | met | `la` |
| la_swing_low_passives (own, at cfac=0.8 rfac=0.8) | ≥ 250 and ≤ 400 | mVppd |  | 333.9 | 273.1 |  |  | met | `la` |
| la_swing_high_passives (own, at cfac=1.2 rfac=1.2) | ≥ 250 and ≤ 400 | mVppd |  |  |  |  | 340.1 | met | `la` |
| flow_crossing_window (own) | ≤ 50 | ps | 0 |  |  |  |  | met | `flow` |
<!-- end of results -->

The `wireload` rows come from the same lane with every wire load doubled, measured, fitted and trained again on
those loads, on 127 bits of PRBS7 at each corner. `make wireload` sets every margin of the lane and its blocks at one
and two times the wire load side by side in `doc/wireload.md`, which holds no run of the front end that ships.
With every wire load doubled, the slicer as resized (output equaliser 3 fins, latch NMOS 12 and PMOS 4, input and
trim pairs 16) resolves 1 mV in 37.4 ps at ss_hot and 37.6 ps at ss_cold
(54.2 and 41.3 before) against the 45 ps of `slicer_resolution`, the retime flop keeps 20.3 ps of setup margin at
ss_hot and 21.1 ps at ss_cold (8.8 and 13.5 before), and the demux bench gives a timing figure at ff_hot (setup
37.3 ps, hold 37.1 ps), from single `slicer` and `demux` bench runs at two times the load. The demux bench now starts
its slicers' trim ladders from their operating point, which had left the untrimmed threshold more than 1 mV off. The `offset` rows come from 32 slicers in one
deck, each with every device's threshold drawn for its seed (sigma 25 mV / sqrt(fins)), each trimmed at zero input
by the same search that the logic's offset calibration runs: the worst slicer sits 46 to 50 mV off before trim and
1.5 to 2.5 mV after, read to 1 mV steps at a 2 ps time step.

The `flow_*` rows come from the logic's run through the stock OpenROAD flow on ASAP7 (`doc/flow.md`): clk500 is a
clock generated from clk1g's falling edges with the lane's divider delay, so the flow checks `rx_deser2`'s crossing
over 507.31 ps as the lane clocks it, and every cell and net is derated by 5 % at the slow and fast corners. The
routed block has 24,932 cells on 3,801 µm², and the router leaves no violation. The platform's KLayout DRC deck does
not finish on this block, so `flow_drc` has no figure and stands in the pending list.

The eye at the slicer inputs at tt on the trained codes, drawn by `benches/plots.py` from CI's lane run (`make lane`
draws the same from its own run), and the detector model's response, drawn by `make detector`:

![Eye at the slicer inputs at tt](doc/plots/eye_tt.png)
![Detector model response](doc/plots/detector_tt.png)

The plan's block budgets that no row holds, against the schematic:

| block | budget | design |
|---|---|---|
| TIA | at least 5.5 GHz at ss at a 300 uA mean (8 GHz before the front end for margin) | 5.97 GHz at ss_hot and 6.71 GHz at ss_cold at a 300 uA mean, 7.0 GHz at ss_hot at 150 uA; the band that counts is the chain's, which the CTLE shapes |
| TIA | input noise to 12 GHz, reported | half A 1.67 to 2.28 uArms at tt, ss_hot and ff_hot, against the stretch row's 1.5; half B's reaches CTLE1 through a 32 MHz low-pass |
| TIA | at most 1.2 mW a half at ff (1.0 mW before; its current sets the chain's largest noise share) | 0.90 to 0.97 mW at ss and tt, 1.11 mW at ff_hot |
| offsets that the mean DAC at the pad cancels | within 25 uA sigma | the TIA's own, 5.6 to 9.4 uA sigma; the stages after CTLE1 (137 to 208 uA sigma at the pad at CTLE code 15) are cancelled at the LA's input, with the margins of `offset_coverage` |
| CTLE | at least +10 dB at 8 GHz at ss | met at the locked corners; 11.1 dB at ss_hot and 14.8 dB at ss_cold with every resistor and capacitor 20 % low (`benches/crossed.py --benches ctle`) |

The TIA figures come from the `tia` bench, which no row uses, so `signoff run` does not run it; run it with
`signoff sim signoff/kauri.toml tia --corner CORNER`. The model takes the TIA's measured response at both means and
its measured noise. The chain's offsets come from the `chainoffset` bench.

`make bound` puts an ideal, noiseless linear equaliser behind the detector and the measured TIA pair and finds the
best Q at the LA's input at 200 uApp with 1 ps rms of jitter, from the model bench's block data, into
`doc/bound.md`. On the first front end (CI of 2026-12-21) it reached Q 6.81 at ss_hot; on the front end for margin
(CI of 2026-12-22, commit 4b49941, both TIA halves' noise counted) it reaches Q 7.33 at ss_hot and 8.98 to 10.78
elsewhere, above Q 7.03 for BER 1e-12 at every corner, so the TIA alone no longer bars the row.

### Lane model

The model bench fits the bit-by-bit model to the block benches at each corner and trains the logic on it. The
model's noise is the whole chain's: a `.noise` of the corner's front end (TIA pair with the mean DAC, bias, CTLE with
its autozero switch, LA with its offset DAC, both slicers as the load), from the pad to the LA's input, at CTLE codes
0, 5, 10 and 15 over 1 MHz to 56 GHz. Between those codes the noise of the stages ahead of the CTLE is carried
through each code's measured CTLE response and the rest is interpolated in power. The BER estimate takes that noise,
and the training's model lane draws noise with the same rms at the LA's input. The figures below come from that
model in CI's run of 2026-12-22 at commit 4b49941, not from transistors; each BER is an estimate from the
statistical eye at the LA's input with the noise named and 1 ps rms of clock jitter, not a count of errors. A share
of the noise is that stage's own rms at the LA's input; the shares add in power to the total.

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| training time | us | 57.5 | 52.7 | 50.4 | 48.5 | 37.3 |
| trained CTLE code |  | 14 | 14 | 13 | 13 | 5 |
| best CTLE code at 1e-12 (model) |  | 9 | 11 | 11 | 12 | 12 |
| trained mean DAC code |  | 174 | 183 | 171 | 164 | 164 |
| trained offset DAC code |  | 6 | 6 | 6 | 4 | 8 |
| trained delay code |  | 11 | 15 | 31 | 37 | 28 |
| BER estimate at 200 uApp, whole chain's noise | -log10 | 9.7 | 13.4 | 8.5 | 5.7 | 3.8 |
| swing that reaches 1e-12 | uApp | 230.1 | 183.4 | 257.7 | inf | inf |
| flatness from the pad to the LA's input, 0.1 to 8 GHz, peak to peak | dB | 5.18 | 5.17 | 6.45 | 6.51 | 5.67 |
| whole chain's noise at the LA's input, trained code | mV rms | 4.66 | 5.08 | 3.80 | 4.69 | 2.91 |
|   share of TIA half A | mV rms | 3.91 | 4.34 | 2.95 | 3.96 | 2.00 |
|   share of TIA half B | mV rms | 0.02 | 0.02 | 0.02 | 0.03 | 0.03 |
|   share of mean DAC | mV rms | 0.02 | 0.02 | 0.02 | 0.02 | 0.03 |
|   share of CTLE1 | mV rms | 1.91 | 2.06 | 1.68 | 1.89 | 1.27 |
|   share of CTLE2 | mV rms | 0.96 | 1.00 | 0.97 | 0.95 | 0.93 |
|   share of CTLE3 | mV rms | 0.94 | 0.94 | 0.99 | 0.92 | 0.98 |
|   share of offset DAC | mV rms | 0.99 | 0.95 | 0.99 | 0.97 | 1.02 |
|   share of LA | mV rms | 0.06 | 0.05 | 0.06 | 0.05 | 0.06 |
|   share of bias | mV rms | 0.02 | 0.03 | 0.02 | 0.03 | 0.04 |
|   share of autozero switch | mV rms | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
|   share of slicers | mV rms | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| BER estimate at 100 uApp, 1.5 uArms white to 12 GHz | -log10 | 5.9 | 7.5 | 6.6 | 4.1 | 4.3 |
| BER estimate at 100 uApp, whole chain's noise | -log10 | 3.6 | 5.3 | 3.6 | 2.3 | 2.1 |
| trainings on other detectors that ended done |  | 3 | - | - | - | 2 |

At 200 uApp the estimate reaches 1e-12 only at ss_cold. The fast corners lose it to the noise above 12 GHz, where
the chain's band reaches 12 to 14 GHz and no band limit holds both process extremes, and to the kept CTLE code, which
lies up to 7 codes from the model's best; `ber_at_200uapp`, `ctle_code_distance` and `detector_training`
stand in the pending list with their attempts. TIA half A is the largest share everywhere, as the bound analysis
(`doc/bound.md`) expects; half B and the mean DAC reach CTLE1 through a 32 MHz low-pass and add almost nothing.

## Planted faults

Each planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. `signoff run`
applies each to a copy of the project and reruns the row that the configuration names at every corner; the row must
go from met to missed, or the faults check fails. CI's last run caught all four.

| patch | the slip | the row that catches it | rerun |
|---|---|---|---|
| `meandac_bit4_weight.patch` | bit 4 of the mean DAC keeps the 8 fins of bit 3 | `meandac_monotonic`: the DAC steps down from code 15 to code 16, by 7.2 to 8.1 uA over the corners | `meandac` bench |
| `meandac_bias_fins.patch` | the mean DAC's bias mirror has 1 fin in place of 10 | `training_time`: the DAC cannot reach the mean, training ends with the mean DAC at a rail in step 1 at every corner, and the model bench gives no training time | `model` bench |
| `logic_ctle_timeout.patch` | step 5's time-out leaves out each CTLE code's start-point window | `logic_failures`: the logic bench's case of step 5's time-out expects the step to stop after the 1018 cycles of the training guide's time-out table and sees about 930 | `logic` bench |
| `flow_clk500_default_edges.patch` | clk500 declared as a clock of its own with default edges | `flow_crossing_window`: the flow checks the 1 GHz to 500 MHz crossing over 1007.31 ps against the lane's 507.31 ps | `flow` bench, which stops after the floorplan |

A slip that reverses the offset DAC or a slicer's trim is refused earlier, by the model fit's check that each DAC
steps the right way, so the model fault is one that the fit takes and only training shows.

## Commands

You need ngspice 45 with the ASAP7 models in `/opt/pdk/asap7`, Icarus Verilog 13, Verilator, Yosys with
`read_slang`, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout, Python 3 with `venv`, GNU make and
`signoff`, the project's sign-off tool. The Makefile builds its
Python environment in `.venv` from `requirements.txt`. On a fresh machine `make lane` and `make test` do all the
set-up.

| command | what it does |
|---|---|
| `make lane` | measures the blocks at tt, fits the model, trains the logic on it, runs the transistor lane on the trained codes and draws `doc/plots/eye_tt.png` |
| `make test` | runs the pytest suite, then `signoff run signoff/kauri.toml` over every bench and corner |
| `make train` | runs the model bench at tt and draws the training's codes and window errors in `doc/plots/training_tt.png` |
| `make detector` | runs the detector model at tt and draws `doc/plots/detector_tt.png` |
| `make flow` | runs the logic through the OpenROAD flow as the `flow` bench does, and copies the routed block's picture to `doc/plots/flow_routed.png` |
| `make scan` | trains the logic on the lane model at `SCAN_CORNER` (tt by default), runs its margin scan and draws the eye's contour and bathtub beside the model's BER estimate into `doc/scan.md` and `doc/plots` |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run` in `build/signoff/kauri` (or `REPORT=FOLDER`), running it first if it left no report |
| `make crossed` | runs each block's shortest bench at the six crossed corners, outside CI, into `doc/crossed_corners.md` |
| `make wireload` | runs the lane and the block benches at one and two times the wire load at every corner, outside CI, into `doc/wireload.md` |
| `make lane-step` | runs the lane at its own step and at 1 ps on the same codes at every corner, outside CI, into `doc/lane_step.md` |
| `make model-check FOLDER=DIR` | measures, fits and runs the model at the corner of a signoff run folder, against its lane if it holds one |
| `signoff sim signoff/kauri.toml BENCH --corner tt` | runs one bench at one corner |

`signoff` reads `signoff/kauri.toml`, which includes the locked limits in `signoff/kauri.limits.toml`, simulates
each bench at the corners its rows need, and judges every row. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every row that fails is listed in `signoff/pending` with its figure
and reason, and SIGNOFF FAIL means a row fails that is not listed there.

`.ci/run` installs what CI needs, prints `signoff/pending` and calls `make test`.

## Documents

| document | contents |
|---|---|
| `doc/datasheet.md` | the datasheet, written by `make datasheet` from a sign-off run |
| `doc/registers.rst` | the logic's register map |
| `doc/flow.md` | the logic's OpenROAD flow, its constraints and its results |
| `doc/scan.md` | how to run the two-dimensional margin scan against the model's BER estimate; no run of the front end that ships |
| `doc/training.rst` | the training sequence, its rules, its worst-case time, the margin scan and the logic's tests |
| `doc/front_end.md` | the front end for margin: its design, its block budgets with their reasons, and its figures |
| `doc/bound.md` | the best Q that the detector and TIA pair allow behind an ideal equaliser, written by `make bound` |
| `doc/design_review.rst` | the findings of the reviews, with their fixes and the runs that cover them |
| `doc/crossed_corners.md` | each block's shortest bench at the crossed corners |
| `doc/wireload.md` | how to see each margin move with every wire load doubled; no run of the front end that ships |
| `doc/lane_step.md` | the lane at its own time step against 1 ps, at every corner |
| `doc/cpu_time.md` | the CPU minutes of every bench at each corner, against CI's budget |
| `doc/failures.md` | each design failure met so far, with its cause and fix |
| `signoff/pending` | every row not met yet, and every part of the specification not built yet |
