# Crossed corners

The locked corners pair each process extreme with the supply and the passives that push it the same way: slow
transistors at 0.665 V with R and C high, fast ones at 0.735 V with R and C low. The specification's ranges (0.7 V
±5 %, 0 to 85 °C, ±20 % on every resistor and capacitor) also allow the opposite pairings. So each block's shortest
bench is run once more at six crossed corners. These runs are outside CI and gate nothing, but every miss is recorded
here, and the locked corners stay as they are.

## Running it

    make crossed

This runs `benches/crossed.py`, which runs each bench at each crossing, two simulations at a time, and then rewrites
the results section below. You can run part of it with `--benches` and `--crossings` (names with commas between
them), keep the runs elsewhere with `--out`, and rewrite this page from runs already made with `--report-only`. Each
run's deck, log and CPU time stay in `build/crossed/BENCH/CROSSING/`. A whole run takes about 100 CPU-minutes, 56 of
them in the `demux` bench, or about 50 minutes on two cores.

| crossing | process | vdd (V) | temp (°C) | rfac, cfac | taken from |
|---|---|---|---|---|---|
| ss_cold_vdd_high | ss | 0.735 | 0 | 1.2 | ss_cold at high supply |
| ff_hot_vdd_low | ff | 0.665 | 85 | 0.8 | ff_hot at low supply |
| ss_cold_rc_low | ss | 0.665 | 0 | 0.8 | ss_cold with low passives |
| ss_hot_rc_low | ss | 0.665 | 85 | 0.8 | ss_hot with low passives |
| ff_cold_rc_high | ff | 0.735 | 0 | 1.2 | ff_cold with high passives |
| ff_hot_rc_high | ff | 0.735 | 85 | 1.2 | ff_hot with high passives |

| bench | block | why this bench |
|---|---|---|
| `tia` | TIA | transimpedance, bandwidth and noise, which no row holds |
| `meandac` | mean DAC | the four mean DAC rows |
| `slicer` | slicer | the three slicer rows |
| `clock` | clock buffer and delay line | range, step and monotonicity (`delaystep` is shorter but gives only the slips) |
| `headroom` | TIA and CTLE1 headroom | `tia_ctle1_headroom` |
| `ctle` | CTLE | the two peaking rows |
| `la` | limiting amplifier | gain, bandwidth and swing, which no row holds |
| `demux` | TSPC flip-flop, 1:2 cells and dividers | setup and hold margins and bit errors |

The detector model is passive, so it has no crossing.

## How a run is made and judged

The supply crossings run through `signoff sim signoff/kauri.toml BENCH --corner BASE --at vdd=V`. The sign-off tool
sets rfac and cfac only for a deck that names `{rfac}` itself, so for the passive crossings the script writes the
header that the tool would write (the corner's model file, `.option seed=1`, `.temp`, `.param vdd`, `rfac` and
`cfac`), puts the bench's cells in `cells.spice`, and runs ngspice on the deck with the tool's start-up file. The
corner's values are set again at the end of the deck, as the tool does, so that they win over a deck's own defaults.
A command bench gets the same header in `header.spice` and the `SIGNOFF_` variables that the tool sets. At ss_cold,
the script's own header gives the `meandac` figures of `signoff sim` to every printed digit.

Every log is checked for aborts, errors and failed measures, because ngspice can abort with exit code 0, and for the
temperature of the analysis. A run whose log shows one gives no figure and is listed as failed. Each figure is
judged against the limit of the row that holds it at the locked corners, and where a value is printed more than once
the worst one counts. A few figures that no row holds, but that show a block working, are held to the plan's block
budgets and marked as budgets. The TIA bandwidth and the CTLE gains are budgets at ss only.

Every figure below comes from the schematic, with the cells as they stood in the working tree when the runs were
made: the CTLE, LA and headroom benches with the LA's offset DAC and the CTLE's autozero switch, the LA stage
after the redesign described below, and the slicer with the trim gain described below. The LA's runs were made
again after its redesign, and those at the two supply crossings with the script's own header, because the `la` and
`slicer` benches now hold rows at passives of their own, which `signoff sim` would run beside the crossing. The
`demux` bench ran in the form that the working tree then held, the command
`benches/demux.py`, which makes one nominal PRBS7 run and one run of timing search probes. The configuration still
named the older deck for it, so those runs took a copy of the configuration whose `demux` entry names the command
(`--config`).

## Results

<!-- crossed results: written by benches/crossed.py -->

| bench | row | figure | limit | ss_cold_vdd_high | ff_hot_vdd_low | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| `tia` | budget (no row) | tia.bandwidth_ghz | ≥ 8 GHz at ss | 9.8 within budget | 13.39 | 14.19 within budget | 12.42 within budget | 10.23 | 9.097 |
| `tia` | no row | tia.zt_ohm | – | 343.4 | 219 | 219.9 | 215.3 | 345.6 | 341.7 |
| `tia` | no row | tia.noise_ua_rms | – | 1.859 | 1.901 | 1.615 | 2 | 1.773 | 2.208 |
| `tia` | no row | tia.power_half_mw | – | 1.009 | 0.9717 | 0.8896 | 0.9252 | 1.055 | 1.105 |
| `meandac` | meandac_full_scale | meandac.full_scale_ua | ≥ 300 uA | 533.9 met | 557.8 met | 515.9 met | 530.1 met | 564.5 met | 579.6 met |
| `meandac` | meandac_range | meandac.full_scale_ua | ≥ 450 uA | 533.9 met | 557.8 met | 515.9 met | 530.1 met | 564.5 met | 579.6 met |
| `meandac` | meandac_lsb | meandac.lsb_max_ua | ≤ 1.5 uA | 1.058 met | 1.111 met | 1.021 met | 1.068 met | 1.122 met | 1.156 met |
| `meandac` | meandac_monotonic | meandac.step_min_ua | ≥ 0.01 uA | 1.026 met | 1.062 met | 0.9935 met | 0.9683 met | 1.08 met | 1.101 met |
| `slicer` | slicer_trim_step | slicer.trim_step_max_mv | ≤ 2.5 mV | 2.232 met | 1.724 met | 1.694 met | 1.698 met | 2.353 met | 2.267 met |
| `slicer` | slicer_trim_range | slicer.trim_range_margin_mv | ≥ 0 mV | 74.11 met | 15.98 met | 10.2 met | 12.64 met | 86.29 met | 80.48 met |
| `slicer` | slicer_resolution | slicer.resolve_1mv_ps | ≤ 45 ps | 30.52 met | 24.08 met | 34.75 met | 34.25 met | 21.5 met | 21.8 met |
| `slicer` | slicer_trim_range_low_passives | slicer.trim_range_margin_mv | ≥ 0 mV | 74.11 met | 15.98 met | 10.2 met | 12.64 met | 86.29 met | 80.48 met |
| `slicer` | slicer_trim_range_low_supply | slicer.trim_range_margin_mv | ≥ 0 mV | 74.11 met | 15.98 met | 10.2 met | 12.64 met | 86.29 met | 80.48 met |
| `clock` | delay_range | clock.range_ps | ≥ 94 ps | 117.5 met | 132.6 met | 121.3 met | 141 met | 112.6 met | 128.2 met |
| `clock` | delay_step | clock.step_max_ps | ≤ 5 ps | 1.899 met | 2.153 met | 1.967 met | 2.308 met | 1.818 met | 2.082 met |
| `clock` | delay_monotonic | clock.step_min_ps | ≥ 0.1 ps | 1.804 met | 2.02 met | 1.867 met | 2.167 met | 1.721 met | 1.95 met |
| `clock` | budget (no row) | clock.duty_error_pct | ≤ 2 % | 0.7391 within budget | 0.306 within budget | 0.3762 within budget | 0.2854 within budget | 0.5821 within budget | 0.5643 within budget |
| `clock` | budget (no row) | clock.skew_ps | ≤ 1 ps | 0.9253 within budget | 0.3887 within budget | 0.4698 within budget | 0.3559 within budget | 0.727 within budget | 0.7087 within budget |
| `headroom` | tia_ctle1_headroom | headroom.vds_margin_min_mv | ≥ 0 mV | 65.82 met | 38.8 met | 65.8 met | 34.87 met | 42.38 met | 40.06 met |
| `ctle` | ctle_peaking_low | ctle.peaking_min_db | ≤ 3 dB | 0.1677 met | -0.8904 met | -0.6048 met | -0.7309 met | -0.2057 met | -0.4996 met |
| `ctle` | ctle_peaking_high | ctle.peaking_max_db | ≥ 15 dB | 26.57 met | 19.02 met | 18.6 met | 16.56 met | 28.02 met | 25.32 met |
| `ctle` | budget (no row) | ctle.gain_8g_db | ≥ 10 dB at ss | 18.55 within budget | 11.52 | 12.69 within budget | 9.551 outside budget | 20.28 | 17.05 |
| `ctle` | budget (no row) | ctle.gain_dc_db | ≥ -12 dB at ss | -8.013 within budget | -7.505 | -5.916 within budget | -7.008 within budget | -7.734 | -8.274 |
| `la` | la_gain_low_passives | la.gain_db | ≥ 20 dB | 29.88 met | 24.32 met | 26.59 met | 22.53 met | 31.14 met | 26.19 met |
| `la` | la_swing_low_passives | la.swing_mvppd | 250 to 400 mVppd | 387.5 met | 304.4 met | 334.9 met | 276.8 met | 378.6 met | 345.2 met |
| `la` | la_swing_high_passives | la.swing_mvppd | 250 to 400 mVppd | 387.5 met | 304.4 met | 334.9 met | 276.8 met | 378.6 met | 345.2 met |
| `la` | budget (no row) | la.gain_db | ≥ 20 dB | 29.88 within budget | 24.32 within budget | 26.59 within budget | 22.53 within budget | 31.14 within budget | 26.19 within budget |
| `la` | budget (no row) | la.bandwidth_ghz | ≥ 12 GHz | 14.87 within budget | 18.3 within budget | 15.36 within budget | 15.01 within budget | 16.44 within budget | 16.73 within budget |
| `la` | budget (no row) | la.swing_mvppd | 250 to 400 mVppd | 387.5 within budget | 304.4 within budget | 334.9 within budget | 276.8 within budget | 378.6 within budget | 345.2 within budget |
| `demux` | demux_setup_margin | demux.setup_margin_min_ps | ≥ 15 ps | 33.81 met | 41.89 met | 30.53 met | 29.92 met | 34.66 met | 33.52 met |
| `demux` | demux_hold_margin | demux.hold_margin_min_ps | ≥ 15 ps | 42.69 met | 38.61 met | 43.1 met | 43.8 met | 51.35 met | 38.24 met |
| `demux` | budget (no row) | demux.errors | ≤ 0 bits | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget |
| `demux` | budget (no row) | demux.divider_errors | ≤ 0 errors | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget |
| `demux` | budget (no row) | demux.slicer_errors | ≤ 0 errors | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget | 0 within budget |


Misses and failures:

- budget (no row) of `ctle` at ss_hot_rc_low: 9.551 dB against ≥ 10 at ss

The runs took 100.7 CPU-minutes in all. OUT is the folder given to `--out`.

| bench | crossing | header | command | CPU-minutes | problems and notes |
|---|---|---|---|---|---|
| `tia` | ss_cold_vdd_high | signoff sim | `signoff sim signoff/kauri.toml tia --corner ss_cold -j 1 --out OUT/tia/ss_cold_vdd_high/signoff --at vdd=0.735` | 0.03 |  |
| `tia` | ff_hot_vdd_low | signoff sim | `signoff sim signoff/kauri.toml tia --corner ff_hot -j 1 --out OUT/tia/ff_hot_vdd_low/signoff --at vdd=0.665` | 0.03 |  |
| `tia` | ss_cold_rc_low | own header | `ngspice -b OUT/tia/ss_cold_rc_low/run.sp` | 0.01 |  |
| `tia` | ss_hot_rc_low | own header | `ngspice -b OUT/tia/ss_hot_rc_low/run.sp` | 0.01 |  |
| `tia` | ff_cold_rc_high | own header | `ngspice -b OUT/tia/ff_cold_rc_high/run.sp` | 0.01 |  |
| `tia` | ff_hot_rc_high | own header | `ngspice -b OUT/tia/ff_hot_rc_high/run.sp` | 0.01 |  |
| `meandac` | ss_cold_vdd_high | signoff sim | `signoff sim signoff/kauri.toml meandac --corner ss_cold -j 1 --out OUT/meandac/ss_cold_vdd_high/signoff --at vdd=0.735` | 0.10 |  |
| `meandac` | ff_hot_vdd_low | signoff sim | `signoff sim signoff/kauri.toml meandac --corner ff_hot -j 1 --out OUT/meandac/ff_hot_vdd_low/signoff --at vdd=0.665` | 0.09 |  |
| `meandac` | ss_cold_rc_low | own header | `ngspice -b OUT/meandac/ss_cold_rc_low/run.sp` | 0.07 |  |
| `meandac` | ss_hot_rc_low | own header | `ngspice -b OUT/meandac/ss_hot_rc_low/run.sp` | 0.10 |  |
| `meandac` | ff_cold_rc_high | own header | `ngspice -b OUT/meandac/ff_cold_rc_high/run.sp` | 0.21 |  |
| `meandac` | ff_hot_rc_high | own header | `ngspice -b OUT/meandac/ff_hot_rc_high/run.sp` | 0.08 |  |
| `slicer` | ss_cold_vdd_high | own header | `ngspice -b OUT/slicer/ss_cold_vdd_high/run.sp` | 2.23 |  |
| `slicer` | ff_hot_vdd_low | own header | `ngspice -b OUT/slicer/ff_hot_vdd_low/run.sp` | 1.46 |  |
| `slicer` | ss_cold_rc_low | own header | `ngspice -b OUT/slicer/ss_cold_rc_low/run.sp` | 1.19 |  |
| `slicer` | ss_hot_rc_low | own header | `ngspice -b OUT/slicer/ss_hot_rc_low/run.sp` | 1.17 |  |
| `slicer` | ff_cold_rc_high | own header | `ngspice -b OUT/slicer/ff_cold_rc_high/run.sp` | 1.61 |  |
| `slicer` | ff_hot_rc_high | own header | `ngspice -b OUT/slicer/ff_hot_rc_high/run.sp` | 1.21 |  |
| `clock` | ss_cold_vdd_high | signoff sim | `signoff sim signoff/kauri.toml clock --corner ss_cold -j 1 --out OUT/clock/ss_cold_vdd_high/signoff --at vdd=0.735` | 3.60 |  |
| `clock` | ff_hot_vdd_low | signoff sim | `signoff sim signoff/kauri.toml clock --corner ff_hot -j 1 --out OUT/clock/ff_hot_vdd_low/signoff --at vdd=0.665` | 3.64 |  |
| `clock` | ss_cold_rc_low | own header | `ngspice -b OUT/clock/ss_cold_rc_low/run.sp` | 3.99 |  |
| `clock` | ss_hot_rc_low | own header | `ngspice -b OUT/clock/ss_hot_rc_low/run.sp` | 3.97 |  |
| `clock` | ff_cold_rc_high | own header | `ngspice -b OUT/clock/ff_cold_rc_high/run.sp` | 5.34 |  |
| `clock` | ff_hot_rc_high | own header | `ngspice -b OUT/clock/ff_hot_rc_high/run.sp` | 4.85 |  |
| `headroom` | ss_cold_vdd_high | signoff sim | `signoff sim signoff/kauri.toml headroom --corner ss_cold -j 1 --out OUT/headroom/ss_cold_vdd_high/signoff --at vdd=0.735` | 0.42 |  |
| `headroom` | ff_hot_vdd_low | signoff sim | `signoff sim signoff/kauri.toml headroom --corner ff_hot -j 1 --out OUT/headroom/ff_hot_vdd_low/signoff --at vdd=0.665` | 0.29 |  |
| `headroom` | ss_cold_rc_low | own header | `ngspice -b OUT/headroom/ss_cold_rc_low/run.sp` | 0.25 |  |
| `headroom` | ss_hot_rc_low | own header | `ngspice -b OUT/headroom/ss_hot_rc_low/run.sp` | 0.24 |  |
| `headroom` | ff_cold_rc_high | own header | `ngspice -b OUT/headroom/ff_cold_rc_high/run.sp` | 0.42 |  |
| `headroom` | ff_hot_rc_high | own header | `ngspice -b OUT/headroom/ff_hot_rc_high/run.sp` | 0.35 |  |
| `ctle` | ss_cold_vdd_high | signoff sim | `signoff sim signoff/kauri.toml ctle --corner ss_cold -j 1 --out OUT/ctle/ss_cold_vdd_high/signoff --at vdd=0.735` | 0.17 |  |
| `ctle` | ff_hot_vdd_low | signoff sim | `signoff sim signoff/kauri.toml ctle --corner ff_hot -j 1 --out OUT/ctle/ff_hot_vdd_low/signoff --at vdd=0.665` | 0.16 |  |
| `ctle` | ss_cold_rc_low | own header | `ngspice -b OUT/ctle/ss_cold_rc_low/run.sp` | 0.11 |  |
| `ctle` | ss_hot_rc_low | own header | `ngspice -b OUT/ctle/ss_hot_rc_low/run.sp` | 0.10 |  |
| `ctle` | ff_cold_rc_high | own header | `ngspice -b OUT/ctle/ff_cold_rc_high/run.sp` | 0.24 |  |
| `ctle` | ff_hot_rc_high | own header | `ngspice -b OUT/ctle/ff_hot_rc_high/run.sp` | 0.18 |  |
| `la` | ss_cold_vdd_high | own header | `ngspice -b OUT/la/ss_cold_vdd_high/run.sp` | 1.16 |  |
| `la` | ff_hot_vdd_low | own header | `ngspice -b OUT/la/ff_hot_vdd_low/run.sp` | 1.12 |  |
| `la` | ss_cold_rc_low | own header | `ngspice -b OUT/la/ss_cold_rc_low/run.sp` | 1.10 |  |
| `la` | ss_hot_rc_low | own header | `ngspice -b OUT/la/ss_hot_rc_low/run.sp` | 1.11 |  |
| `la` | ff_cold_rc_high | own header | `ngspice -b OUT/la/ff_cold_rc_high/run.sp` | 1.23 |  |
| `la` | ff_hot_rc_high | own header | `ngspice -b OUT/la/ff_hot_rc_high/run.sp` | 1.15 |  |
| `demux` | ss_cold_vdd_high | signoff sim | `signoff sim /work/runs/crossed/demux_command.toml demux --corner ss_cold --at vdd=0.735 -j 1 --out OUT/demux/ss_cold_vdd_high/signoff` | 9.64 |  |
| `demux` | ff_hot_vdd_low | signoff sim | `signoff sim /work/runs/crossed/demux_command.toml demux --corner ff_hot --at vdd=0.665 -j 1 --out OUT/demux/ff_hot_vdd_low/signoff` | 9.21 |  |
| `demux` | ss_cold_rc_low | own header | `SIGNOFF_HEADER=OUT/demux/ss_cold_rc_low/header.spice .venv/bin/python benches/demux.py` | 8.87 |  |
| `demux` | ss_hot_rc_low | own header | `SIGNOFF_HEADER=OUT/demux/ss_hot_rc_low/header.spice .venv/bin/python benches/demux.py` | 8.50 |  |
| `demux` | ff_cold_rc_high | own header | `SIGNOFF_HEADER=OUT/demux/ff_cold_rc_high/header.spice .venv/bin/python benches/demux.py` | 10.16 |  |
| `demux` | ff_hot_rc_high | own header | `SIGNOFF_HEADER=OUT/demux/ff_hot_rc_high/header.spice .venv/bin/python benches/demux.py` | 9.51 |  |

<!-- end of crossed results -->

## Slicer trim range

The trim range of the slicer missed its row at three crossings before the change below: −5.77 mV at ss_cold_rc_low,
−3.55 mV at ss_hot_rc_low and −0.61 mV at ff_hot_vdd_low. Two effects add up. The trim ladders give a
voltage of vdd × code / 128 before the gain, so at 0.665 V the range is about 5 % below that at 0.7 V, and the locked
ss corners kept only 0.5 and 1.9 mV of margin. The trim gates are held only by 20 fF × cfac against the StrongARM's
kickback, while the input gates are driven through 300 Ω × rfac, so with low R and C the inputs are stiffer and the
trim gates softer, and the trim's reach, referred to the input, falls by a further 3 %. A run at ss_cold with rfac
alone at 0.8 gives about half of that loss.

The fix raises the gain from the ladders to the trim gates from 0.314 to 0.340. The common-mode resistors go from
1.25 to 1.36 MΩ and the pull-up from 1.93 to 2.24 MΩ, and the pull-down from 15 to 40 MΩ, so that each trim gate
still takes half its common mode from the inputs and still centres on 0.45 V. The range grows by 8 %, and the largest
step, 2.35 mV at ff_cold_rc_high, stays under the 2.5 mV row. At ff_hot_rc_high the LA's swing (423 mVppd) needs
240.6 mV of range, half the swing plus four sigma, against 279.3 mV.

The slicer rows at the locked corners, before (CI's `signoff run` of the unchanged slicer) and after
(`signoff sim signoff/kauri.toml slicer --corner CORNER`, one corner at a time), are below. Every one is still met.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| slicer_trim_step, before | ≤ 2.5 mV | 1.817 | 1.603 | 1.613 | 2.028 | 1.982 |
| slicer_trim_step, after | ≤ 2.5 mV | 1.953 | 1.734 | 1.745 | 2.214 | 2.189 |
| slicer_trim_range, before | ≥ 0 mV | 24.57 | 0.543 | 1.856 | 50.14 | 47.39 |
| slicer_trim_range, after | ≥ 0 mV | 43.73 | 17.23 | 18.64 | 71.82 | 68.64 |
| slicer_resolution, before | ≤ 45 ps | 26.99 | 36.35 | 36.14 | 20.67 | 20.90 |
| slicer_resolution, after | ≤ 45 ps | 27.01 | 36.33 | 36.14 | 20.65 | 20.89 |

## Limiting amplifier

Before its redesign the limiting amplifier fell short of its block budget (at least 20 dB, 250 to 400 mVppd into
both slicers) at three crossings: its gain was 15.25 dB at ss_hot_rc_low and 18.77 dB at ss_cold_rc_low, and its
swing 145.2 and 214.9 mVppd there and 423.4 mVppd at ff_hot_rc_high. Each stage took every current from one Widlar
current, which goes as absolute temperature over R; with rfac at 0.8 that current was about 25 % higher, and at
0.665 V and ss the PMOS loads, ratio copies facing the NMOS tails, left saturation.

The stage now takes its first-drain loads' gate from their own drains, a fixed shift below them, so they carry
whatever the input pair sinks; an output common-mode loop drives the output loads; and a replica of the shunt
pair's tail holds the tail current times the output resistors at 0.35 of vdd, so that the limited swing goes as vdd
alone. The table above holds the LA at every crossing after the change, all within budget, and the three crossings
that failed are kept as rows of the project's own (`la_gain_low_passives`, `la_swing_low_passives` and
`la_swing_high_passives`), which CI holds.

## Open miss

The CTLE's gain at 8 GHz at code 15 falls just under its block budget of +10 dB at one crossing, 9.55 dB at
ss_hot_rc_low, against 13.5 dB at the locked ss_hot. No row holds this figure; the peaking row it serves,
`ctle_peaking_high`, is met there at 16.6 dB, so the cell is not changed and the miss is listed in the pending list.

The CTLE's zeros are set by its degeneration R and C, which both scale with the passives, while its output poles
are set by the load resistors and mostly by device capacitance, which does not scale. With R and C at 0.8, the
zeros move up by 1.56 times and the poles by less, and the peaking at code 15 falls from 22.5 dB at ss_hot to
16.6 dB, still above the 15 dB row.
