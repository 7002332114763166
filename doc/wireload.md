# Wire load

On ASAP7 nothing analog is drawn, so the Kauri lane has no extracted netlist. Its stand-in for layout is the same
lane with every wire load doubled. Each wire-load capacitor `Cw_*` in every cell, parent and bench is `{cw}`, and
every deck sets `cw` to 0.15 fF × cfac × `wireload`, with `wireload` at 1 unless a run sets it. This page shows how
far each margin of the lane and its blocks moves when you double the wire load, against its distance to its limit.
It is written by `benches/wireload.py`; only the section under the last heading is written by hand.

## Running it

    make wireload

This runs `benches/wireload.py`, which runs, at each corner, the `lane` bench (one times the wire load), the
`wireload` bench (the same script with `--wireload 2`: block measurements, model fit, the RTL's training and the
transistor lane, all on doubled loads), and the block benches `tia`, `ctle`, `la`, `slicer`, `clock` and `demux` at
`wireload=1,2`. Each run is one `signoff sim signoff/kauri.toml BENCH --corner CORNER -j 1`, in its own folder
`build/wireload/CORNER/BENCH/`, with one thread for BLAS and OpenMP, timed by `/usr/bin/time -v`. Four run at once;
you can change that with `--jobs N` (`WIRELOAD_JOBS` in the Makefile) and choose corners with `--corners`
(`WIRELOAD_CORNERS`). `--report-only` rewrites this page from the runs already in `--out`. A whole run takes about
300 CPU-minutes: about 15 for each lane run, 10 to 20 for the `demux` and `clock` benches of each corner, and a few
for the rest.

The lane figures come from the transistor schematic of the lane, on the codes that the RTL trained against the lane
model fitted at the same corner and wire load; the model agreement sets that model's eye against the transistors'.
The block figures come from the schematic benches. `signoff sim` of one corner also runs the rows that hold at
conditions of their own (the slicer's crossed-corner rows at low passives and low supply): each figure here is taken
from the run at the corner's own conditions and the wire load named. Every row of the `la` bench holds at crossed
passives, so `signoff sim` would never run it at the corner's own; its runs therefore set `rfac` and `cfac` to the
corner's own values with `--at`.

Each table gives a margin's value at one and two times the wire load, how far it moved, and its limit: that of the
rows in the sign-off configuration that hold its figure, the tightest where there are several, or the plan's block
budget where no row holds it (the TIA's bandwidth). The share of distance is the move toward the limit as a share of
the margin's distance to that limit at one times the load: positive when the margin shrinks, negative when it grows.
For a figure with two limits, the nearer one at one times the load counts. The share is given at every corner,
also where the row holds at fewer corners. A margin whose share exceeds 25 % either way is flagged.

A run that fails, lacks a figure, leaves a garbled log or was not made is listed under misses and failures, and the
script then exits non-zero. A deck's log is checked for aborts, errors, failed measures and the corner's
temperature; the `lane`, `wireload` and `demux` benches check their own ngspice logs and exit non-zero on a failed
simulation, which `signoff sim` reports.

## Results

<!-- wireload results: written by benches/wireload.py -->

These figures come from runs made by `make wireload` (`benches/wireload.py`) from 2026-12-21 11:31 UTC to 2026-12-21
12:27 UTC, on commit 3fae26e with uncommitted changes, with the runs kept in `build/wireload`. Each lane run compared
127 bits of PRBS7 after its preamble (the `bits` line of each table).

### tt

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 317.8 | 319.1 | +1.339 | -0.5 % |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | 0.8274 | 0.8033 | -0.02411 | +7.4 % |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | -0.01837 | -0.04374 | -0.02537 | +31.1 % | flagged |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | 1.247 | 0.08556 | -1.162 | -13.3 % |  |
| eye centre | `lane.eye_centre_mv` | – | 3.964 | 0.273 | -3.691 | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | 2.121 | 2.128 | +0.007 | +0.2 % |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | 0.2929 | 0.2944 | +0.001579 | +0.2 % |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | 3.144 | 4.844 | +1.7 | +10.1 % |  |
| bit errors | `lane.errors` | ≤ 0 bits | 0 | 0 | +0 | +0.0 % |  |
| bits compared | `lane.bits` | ≥ 127 bits | 127 | 127 | +0 | +0.0 % |  |
| training time | `lane.train_time_us` | ≤ 100 us | 45.1 | 48.01 | +2.914 | +5.3 % |  |
| trained CTLE code | `lane.trained_ctle` | – | 6 | 6 | +0 | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | 158 | 160 | +2 | – |  |
| trained offset code | `lane.trained_offset` | – | 4 | 4 | +0 | – |  |
| trained autozero | `lane.trained_autozero` | – | 0 | 0 | +0 | – |  |
| trained trim, even | `lane.trained_trim_even` | – | 0 | 1 | +1 | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | 0 | 0 | +0 | – |  |
| trained delay code | `lane.trained_delay` | – | 42 | 29 | -13 | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | 11.57 | 11.55 | -0.0122 | +0.3 % |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | 0.387 | 0.4179 | +0.03095 | +1.2 % |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | 24.86 | 25.02 | +0.1594 | -1.6 % |  |
| LA gain | `la.gain_db` | ≥ 20 dB | 28.23 | 28.23 | +0 | +0.0 % |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | 27.01 | 29.79 | +2.774 | +15.4 % |  |
| delay range | `clock.range_ps` | ≥ 94 ps | 119.4 | 119.2 | -0.175 | +0.7 % |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | 1.933 | 1.93 | -0.0028 | -0.1 % |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | 28.45 | 24.03 | -4.421 | +32.9 % | flagged |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | 40.22 | 41.06 | +0.8452 | -3.4 % |  |

### ss_cold

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 317.1 | 317.1 | -0.011 | +0.0 % |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | 0.7845 | 0.7823 | -0.002259 | +0.8 % |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | -0.03127 | -0.03344 | -0.00217 | +3.2 % |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | -0.3424 | -0.3017 | +0.04066 | -0.4 % |  |
| eye centre | `lane.eye_centre_mv` | – | -1.086 | -0.9568 | +0.129 | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | 2.152 | 2.168 | +0.0165 | +0.4 % |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | 0.2427 | 0.2445 | +0.001775 | +0.2 % |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | 5.156 | 5.09 | -0.06655 | -0.4 % |  |
| bit errors | `lane.errors` | ≤ 0 bits | 0 | 0 | +0 | +0.0 % |  |
| bits compared | `lane.bits` | ≥ 127 bits | 127 | 127 | +0 | +0.0 % |  |
| training time | `lane.train_time_us` | ≤ 100 us | 48.31 | 50.57 | +2.26 | +4.4 % |  |
| trained CTLE code | `lane.trained_ctle` | – | 8 | 8 | +0 | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | 169 | 169 | +0 | – |  |
| trained offset code | `lane.trained_offset` | – | 5 | 5 | +0 | – |  |
| trained autozero | `lane.trained_autozero` | – | 0 | 0 | +0 | – |  |
| trained trim, even | `lane.trained_trim_even` | – | 0 | 0 | +0 | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | 0 | 0 | +0 | – |  |
| trained delay code | `lane.trained_delay` | – | 42 | 23 | -19 | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | 9.411 | 9.401 | -0.0099 | +0.7 % |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | 0.9042 | 0.9693 | +0.0651 | +3.1 % |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | 25.63 | 25.71 | +0.0821 | -0.8 % |  |
| LA gain | `la.gain_db` | ≥ 20 dB | 29.34 | 29.34 | +0 | +0.0 % |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | 36.33 | 41.3 | +4.961 | +57.2 % | flagged |
| delay range | `clock.range_ps` | ≥ 94 ps | 121.1 | 120.3 | -0.808 | +3.0 % |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | 1.966 | 1.962 | -0.00435 | -0.1 % |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | 29.25 | 13.54 | -15.72 | +110.3 % | flagged |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | 44.39 | 37.61 | -6.776 | +23.1 % |  |

### ss_hot

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 304 | 307.9 | +3.954 | -1.6 % |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | 0.6989 | 0.7254 | +0.02652 | -13.3 % |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | -0.03414 | -0.0291 | +0.005045 | -7.7 % |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | -3.077 | -1.502 | +1.575 | -22.8 % |  |
| eye centre | `lane.eye_centre_mv` | – | -9.355 | -4.625 | +4.73 | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | 2.163 | 2.18 | +0.0175 | +0.5 % |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | 0.2541 | 0.2559 | +0.001818 | +0.2 % |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | 4.672 | 3.103 | -1.569 | -10.2 % |  |
| bit errors | `lane.errors` | ≤ 0 bits | 0 | 0 | +0 | +0.0 % |  |
| bits compared | `lane.bits` | ≥ 127 bits | 127 | 127 | +0 | +0.0 % |  |
| training time | `lane.train_time_us` | ≤ 100 us | 45.93 | 45.44 | -0.49 | -0.9 % |  |
| trained CTLE code | `lane.trained_ctle` | – | 9 | 10 | +1 | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | 164 | 168 | +4 | – |  |
| trained offset code | `lane.trained_offset` | – | 3 | 4 | +1 | – |  |
| trained autozero | `lane.trained_autozero` | – | 0 | 0 | +0 | – |  |
| trained trim, even | `lane.trained_trim_even` | – | 9 | 2 | -7 | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | 6 | 4 | -2 | – |  |
| trained delay code | `lane.trained_delay` | – | 26 | 9 | -17 | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | 8.219 | 8.213 | -0.00636 | +2.9 % |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | 0.6548 | 0.7097 | +0.05494 | +2.3 % |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | 23.37 | 23.44 | +0.0664 | -0.8 % |  |
| LA gain | `la.gain_db` | ≥ 20 dB | 25.16 | 25.16 | +0 | +0.0 % |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | 36.14 | 54.19 | +18.05 | +203.6 % | flagged |
| delay range | `clock.range_ps` | ≥ 94 ps | 140.5 | 139 | -1.536 | +3.3 % |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | 2.303 | 2.29 | -0.013 | -0.5 % |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | 28.5 | 8.797 | -19.71 | +145.9 % | flagged |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | 36.98 | 38.11 | +1.129 | -5.1 % |  |

### ff_cold

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 331.1 | 332 | +0.913 | -0.3 % |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | 0.8839 | 0.8983 | +0.01433 | -3.7 % |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | -0.02067 | -0.04164 | -0.02097 | +26.4 % | flagged |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | -1.815 | -0.004114 | +1.811 | -22.1 % |  |
| eye centre | `lane.eye_centre_mv` | – | -6.009 | -0.01366 | +5.995 | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | 2.086 | 2.091 | +0.005 | +0.1 % |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | 0.3485 | 0.3499 | +0.0014 | +0.2 % |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | 3.741 | 1.367 | -2.374 | -14.6 % |  |
| bit errors | `lane.errors` | ≤ 0 bits | 0 | 0 | +0 | +0.0 % |  |
| bits compared | `lane.bits` | ≥ 127 bits | 127 | 127 | +0 | +0.0 % |  |
| training time | `lane.train_time_us` | ≤ 100 us | 40.71 | 42.18 | +1.476 | +2.5 % |  |
| trained CTLE code | `lane.trained_ctle` | – | 8 | 8 | +0 | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | 155 | 153 | -2 | – |  |
| trained offset code | `lane.trained_offset` | – | 3 | 3 | +0 | – |  |
| trained autozero | `lane.trained_autozero` | – | 0 | 0 | +0 | – |  |
| trained trim, even | `lane.trained_trim_even` | – | 3 | 5 | +2 | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | 8 | 0 | -8 | – |  |
| trained delay code | `lane.trained_delay` | – | 36 | 28 | -8 | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | 15.54 | 15.52 | -0.0154 | +0.2 % |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | 0.09515 | 0.09481 | -0.000342 | -0.0 % |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | 23.37 | 23.59 | +0.2186 | -2.6 % |  |
| LA gain | `la.gain_db` | ≥ 20 dB | 29.11 | 29.11 | +0 | +0.0 % |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | 20.65 | 22.32 | +1.677 | +6.9 % |  |
| delay range | `clock.range_ps` | ≥ 94 ps | 112.6 | 112.6 | -0.032 | +0.2 % |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | 1.825 | 1.814 | -0.01075 | -0.3 % |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | 35.62 | 32.25 | -3.365 | +16.3 % |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | 50.42 | 50.9 | +0.4818 | -1.4 % |  |

### ff_hot

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 172.5 | 170.7 | -1.769 | +1.4 % |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | 0.7948 | 0.7676 | -0.02714 | +9.2 % |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | -0.02483 | -0.02223 | +0.0026 | -3.5 % |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | -9.311 | -12.8 | -3.488 | +505.9 % | flagged |
| eye centre | `lane.eye_centre_mv` | – | -16.06 | -21.85 | -5.79 | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | 2.094 | 2.099 | +0.006 | +0.2 % |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | 0.3683 | 0.3698 | +0.001519 | +0.2 % |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | 2.98 | 3.999 | +1.019 | +6.0 % |  |
| bit errors | `lane.errors` | ≤ 0 bits | 0 | 0 | +0 | +0.0 % |  |
| bits compared | `lane.bits` | ≥ 127 bits | 127 | 127 | +0 | +0.0 % |  |
| training time | `lane.train_time_us` | ≤ 100 us | 38.11 | 36.71 | -1.396 | -2.3 % |  |
| trained CTLE code | `lane.trained_ctle` | – | 8 | 8 | +0 | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | 153 | 161 | +8 | – |  |
| trained offset code | `lane.trained_offset` | – | 3 | 4 | +1 | – |  |
| trained autozero | `lane.trained_autozero` | – | 0 | 0 | +0 | – |  |
| trained trim, even | `lane.trained_trim_even` | – | 11 | 13 | +2 | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | 9 | 13 | +4 | – |  |
| trained delay code | `lane.trained_delay` | – | 25 | 18 | -7 | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | 13.77 | 13.76 | -0.0114 | +0.2 % |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | -0.1833 | -0.1904 | -0.007107 | -0.2 % |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | 20.41 | 20.62 | +0.2033 | -3.8 % |  |
| LA gain | `la.gain_db` | ≥ 20 dB | 24.66 | 24.66 | +0 | +0.0 % |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | 20.89 | 22.65 | +1.76 | +7.3 % |  |
| delay range | `clock.range_ps` | ≥ 94 ps | 128.3 | 128.2 | -0.089 | +0.3 % |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | 2.079 | 2.082 | +0.0031 | +0.1 % |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### Flagged margins

- `lane.sampling_offset_ui` at tt: moved +31.1 % of its distance to -0.1 to 0.1 UI
- `demux.setup_margin_min_ps` at tt: moved +32.9 % of its distance to ≥ 15 ps
- `slicer.resolve_1mv_ps` at ss_cold: moved +57.2 % of its distance to ≤ 45 ps
- `demux.setup_margin_min_ps` at ss_cold: moved +110.3 % of its distance to ≥ 15 ps
- `slicer.resolve_1mv_ps` at ss_hot: moved +203.6 % of its distance to ≤ 45 ps
- `demux.setup_margin_min_ps` at ss_hot: moved +145.9 % of its distance to ≥ 15 ps
- `lane.sampling_offset_ui` at ff_cold: moved +26.4 % of its distance to -0.1 to 0.1 UI
- `lane.eye_centre_pct` at ff_hot: moved +505.9 % of its distance to -10 to 10 %

### Limits

Each limit is that of these rows of the sign-off configuration, named with the corners and conditions at which they
hold, or a budget of the plan.

- `lane.eye_height_mv`: eye_height at ss_cold, ss_hot
- `lane.eye_width_ui`: eye_width at ss_cold, ss_hot
- `lane.sampling_offset_ui`: lane_sampling_offset at every corner
- `lane.eye_centre_pct`: lane_eye_centre at every corner
- `lane.latency_ns`: latency at every corner
- `lane.energy_pj_per_bit`: energy at tt
- `lane.model_eye_error_pct`: model_agreement at every corner
- `lane.errors`: prbs7_errors at every corner; prbs7_errors_typical at tt
- `lane.bits`: prbs7_bits at every corner
- `lane.train_time_us`: training_time at every corner
- `tia.bandwidth_ghz`: plan's budget at ss, no row
- `ctle.peaking_code0_db`: ctle_peaking_low at ss_cold, ss_hot
- `ctle.peaking_code15_db`: ctle_peaking_high at ss_cold, ss_hot
- `la.gain_db`: la_gain_low_passives at ss_cold, ss_hot with rfac 0.8, cfac 0.8
- `slicer.resolve_1mv_ps`: slicer_resolution at every corner
- `clock.range_ps`: delay_range at every corner
- `clock.step_max_ps`: delay_step at every corner
- `demux.setup_margin_min_ps`: demux_setup_margin at tt
- `demux.hold_margin_min_ps`: demux_hold_margin at tt

### Misses and failures

- `demux` at ff_hot: signoff: demux ff_hot wireload=2.0: the command of bench demux exited with 1: demux: the slicers made 6 wrong decisions; see build/wireload/ff_hot/demux/signoff/spec/demux/ff_hot_wireload_2.0/command.log; ff_hot wireload=2.0: no figure setup_margin_min_ps; ff_hot wireload=2.0: no figure hold_margin_min_ps
- `demux.setup_margin_min_ps` at ss_cold, 2× load: 13.54 ps against ≥ 15 ps
- `slicer.resolve_1mv_ps` at ss_hot, 2× load: 54.19 ps against ≤ 45 ps
- `demux.setup_margin_min_ps` at ss_hot, 2× load: 8.797 ps against ≥ 15 ps
- `lane.eye_centre_pct` at ff_hot, 2× load: -12.8 % against -10 to 10 %

### CPU time

The 40 runs with a CPU time took 277.8 CPU-minutes in all, from `/usr/bin/time -v` of each `signoff sim`. OUT is the
folder given to `--out`.

| corner | bench | wire loads | command | CPU-minutes | state |
|---|---|---|---|---|---|
| tt | `lane` | 1× | `signoff sim signoff/kauri.toml lane --corner tt -j 1 --out OUT/tt/lane/signoff` | 14.15 | done |
| tt | `wireload` | 2× | `signoff sim signoff/kauri.toml wireload --corner tt -j 1 --out OUT/tt/wireload/signoff` | 14.31 | done |
| tt | `demux` | 1×, 2× | `signoff sim signoff/kauri.toml demux --corner tt -j 1 --at wireload=1,2 --out OUT/tt/demux/signoff` | 12.36 | done |
| tt | `clock` | 1×, 2× | `signoff sim signoff/kauri.toml clock --corner tt -j 1 --at wireload=1,2 --out OUT/tt/clock/signoff` | 9.35 | done |
| tt | `slicer` | 1×, 2× | `signoff sim signoff/kauri.toml slicer --corner tt -j 1 --at wireload=1,2 --out OUT/tt/slicer/signoff` | 6.37 | done |
| tt | `la` | 1×, 2× | `signoff sim signoff/kauri.toml la --corner tt -j 1 --at wireload=1,2 --at cfac=1.0 --at rfac=1.0 --out OUT/tt/la/signoff` | 1.41 | done |
| tt | `ctle` | 1×, 2× | `signoff sim signoff/kauri.toml ctle --corner tt -j 1 --at wireload=1,2 --out OUT/tt/ctle/signoff` | 0.48 | done |
| tt | `tia` | 1×, 2× | `signoff sim signoff/kauri.toml tia --corner tt -j 1 --at wireload=1,2 --out OUT/tt/tia/signoff` | 0.07 | done |
| ss_cold | `lane` | 1× | `signoff sim signoff/kauri.toml lane --corner ss_cold -j 1 --out OUT/ss_cold/lane/signoff` | 13.50 | done |
| ss_cold | `wireload` | 2× | `signoff sim signoff/kauri.toml wireload --corner ss_cold -j 1 --out OUT/ss_cold/wireload/signoff` | 12.95 | done |
| ss_cold | `demux` | 1×, 2× | `signoff sim signoff/kauri.toml demux --corner ss_cold -j 1 --at wireload=1,2 --out OUT/ss_cold/demux/signoff` | 12.04 | done |
| ss_cold | `clock` | 1×, 2× | `signoff sim signoff/kauri.toml clock --corner ss_cold -j 1 --at wireload=1,2 --out OUT/ss_cold/clock/signoff` | 8.77 | done |
| ss_cold | `slicer` | 1×, 2× | `signoff sim signoff/kauri.toml slicer --corner ss_cold -j 1 --at wireload=1,2 --out OUT/ss_cold/slicer/signoff` | 5.94 | done |
| ss_cold | `la` | 1×, 2× | `signoff sim signoff/kauri.toml la --corner ss_cold -j 1 --at wireload=1,2 --at cfac=1.2 --at rfac=1.2 --out OUT/ss_cold/la/signoff` | 1.44 | done |
| ss_cold | `ctle` | 1×, 2× | `signoff sim signoff/kauri.toml ctle --corner ss_cold -j 1 --at wireload=1,2 --out OUT/ss_cold/ctle/signoff` | 0.37 | done |
| ss_cold | `tia` | 1×, 2× | `signoff sim signoff/kauri.toml tia --corner ss_cold -j 1 --at wireload=1,2 --out OUT/ss_cold/tia/signoff` | 0.04 | done |
| ss_hot | `lane` | 1× | `signoff sim signoff/kauri.toml lane --corner ss_hot -j 1 --out OUT/ss_hot/lane/signoff` | 12.37 | done |
| ss_hot | `wireload` | 2× | `signoff sim signoff/kauri.toml wireload --corner ss_hot -j 1 --out OUT/ss_hot/wireload/signoff` | 12.25 | done |
| ss_hot | `demux` | 1×, 2× | `signoff sim signoff/kauri.toml demux --corner ss_hot -j 1 --at wireload=1,2 --out OUT/ss_hot/demux/signoff` | 11.34 | done |
| ss_hot | `clock` | 1×, 2× | `signoff sim signoff/kauri.toml clock --corner ss_hot -j 1 --at wireload=1,2 --out OUT/ss_hot/clock/signoff` | 8.29 | done |
| ss_hot | `slicer` | 1×, 2× | `signoff sim signoff/kauri.toml slicer --corner ss_hot -j 1 --at wireload=1,2 --out OUT/ss_hot/slicer/signoff` | 5.83 | done |
| ss_hot | `la` | 1×, 2× | `signoff sim signoff/kauri.toml la --corner ss_hot -j 1 --at wireload=1,2 --at cfac=1.2 --at rfac=1.2 --out OUT/ss_hot/la/signoff` | 1.52 | done |
| ss_hot | `ctle` | 1×, 2× | `signoff sim signoff/kauri.toml ctle --corner ss_hot -j 1 --at wireload=1,2 --out OUT/ss_hot/ctle/signoff` | 0.26 | done |
| ss_hot | `tia` | 1×, 2× | `signoff sim signoff/kauri.toml tia --corner ss_hot -j 1 --at wireload=1,2 --out OUT/ss_hot/tia/signoff` | 0.03 | done |
| ff_cold | `lane` | 1× | `signoff sim signoff/kauri.toml lane --corner ff_cold -j 1 --out OUT/ff_cold/lane/signoff` | 13.45 | done |
| ff_cold | `wireload` | 2× | `signoff sim signoff/kauri.toml wireload --corner ff_cold -j 1 --out OUT/ff_cold/wireload/signoff` | 14.35 | done |
| ff_cold | `demux` | 1×, 2× | `signoff sim signoff/kauri.toml demux --corner ff_cold -j 1 --at wireload=1,2 --out OUT/ff_cold/demux/signoff` | 12.54 | done |
| ff_cold | `clock` | 1×, 2× | `signoff sim signoff/kauri.toml clock --corner ff_cold -j 1 --at wireload=1,2 --out OUT/ff_cold/clock/signoff` | 9.30 | done |
| ff_cold | `slicer` | 1×, 2× | `signoff sim signoff/kauri.toml slicer --corner ff_cold -j 1 --at wireload=1,2 --out OUT/ff_cold/slicer/signoff` | 7.67 | done |
| ff_cold | `la` | 1×, 2× | `signoff sim signoff/kauri.toml la --corner ff_cold -j 1 --at wireload=1,2 --at cfac=0.8 --at rfac=0.8 --out OUT/ff_cold/la/signoff` | 1.64 | done |
| ff_cold | `ctle` | 1×, 2× | `signoff sim signoff/kauri.toml ctle --corner ff_cold -j 1 --at wireload=1,2 --out OUT/ff_cold/ctle/signoff` | 0.52 | done |
| ff_cold | `tia` | 1×, 2× | `signoff sim signoff/kauri.toml tia --corner ff_cold -j 1 --at wireload=1,2 --out OUT/ff_cold/tia/signoff` | 0.03 | done |
| ff_hot | `lane` | 1× | `signoff sim signoff/kauri.toml lane --corner ff_hot -j 1 --out OUT/ff_hot/lane/signoff` | 13.08 | done |
| ff_hot | `wireload` | 2× | `signoff sim signoff/kauri.toml wireload --corner ff_hot -j 1 --out OUT/ff_hot/wireload/signoff` | 13.59 | done |
| ff_hot | `demux` | 1×, 2× | `signoff sim signoff/kauri.toml demux --corner ff_hot -j 1 --at wireload=1,2 --out OUT/ff_hot/demux/signoff` | 9.26 | signoff: demux ff_hot wireload=2.0: the command of bench demux exited with 1: demux: the slicers made 6 wrong decisions; see build/wireload/ff_hot/demux/signoff/spec/demux/ff_hot_wireload_2.0/command.log; ff_hot wireload=2.0: no figure setup_margin_min_ps |
| ff_hot | `clock` | 1×, 2× | `signoff sim signoff/kauri.toml clock --corner ff_hot -j 1 --at wireload=1,2 --out OUT/ff_hot/clock/signoff` | 8.60 | done |
| ff_hot | `slicer` | 1×, 2× | `signoff sim signoff/kauri.toml slicer --corner ff_hot -j 1 --at wireload=1,2 --out OUT/ff_hot/slicer/signoff` | 6.27 | done |
| ff_hot | `la` | 1×, 2× | `signoff sim signoff/kauri.toml la --corner ff_hot -j 1 --at wireload=1,2 --at cfac=0.8 --at rfac=0.8 --out OUT/ff_hot/la/signoff` | 1.63 | done |
| ff_hot | `ctle` | 1×, 2× | `signoff sim signoff/kauri.toml ctle --corner ff_hot -j 1 --at wireload=1,2 --out OUT/ff_hot/ctle/signoff` | 0.36 | done |
| ff_hot | `tia` | 1×, 2× | `signoff sim signoff/kauri.toml tia --corner ff_hot -j 1 --at wireload=1,2 --out OUT/ff_hot/tia/signoff` | 0.03 | done |

<!-- end of wireload results -->

## Why the flagged margins move

Each flagged margin has a sentence here that names its figure as the tables do (BENCH.NAME, in backticks) and says
why doubling the wire load moves it so far; `benches/wireload.py` fails while one is missing. A rerun keeps this
section. The figures quoted come from the run above.

- `slicer.resolve_1mv_ps`: the StrongARM regenerates through small inner nodes (xp, xn, setb, resetb) and drives its
  outputs from them, so another 0.15 fF on each net slows the regeneration most where the devices are weakest. At
  ss_hot the rising output takes 54.2 ps against the row's 45 ps (the falling one 43.3 ps), and at ss_cold
  41.3 ps. The row holds the slicer at one times the load, where it meets it with 9 ps to spare; a drawn slicer with
  these loads would miss it, so `signoff/pending` lists the figure.
- `demux.setup_margin_min_ps`: the least setup margin is the retime flop's, which waits for the slower 1 mV
  decision of the slicer, so it loses what the slicer's resolution gains: at ss_hot it falls by 19.7 ps to 8.8 ps
  as the resolution grows by 18 ps, at ss_cold by 15.7 ps to 13.5 ps, and at tt, where its row holds, by 4.4 ps to
  24.0 ps. The 1:8 trees keep at least 26.6 ps.
- `lane.sampling_offset_ui`: it moves by 0.025 UI at tt and 0.021 UI at ff_cold, less than one step of the delay
  line (about 1.9 ps, 0.03 UI). Training centres the delay code on the model's eye to one code, and the doubled
  loads slow the clock path so that it keeps another code (29 against 42 at tt, 28 against 36 at ff_cold); the
  residual then lands elsewhere within that step.
- `lane.eye_centre_pct`: at ff_hot the eye is only 171 mV high, so the 5.8 mV move of its centre at the slicer
  inputs (-16.1 to -21.8 mV, with the mean DAC trained at 161 against 153) is 3.5 % of its height. The trims,
  trained to the midpoints of each slicer's own error edges (13 and 13 against 11 and 9), move the slicers'
  thresholds with it, and the wireload lane carried its 127 bits there with no error. The `lane_eye_centre` row
  holds the lane at one times the load, where the centre is at -9.3 %.

The `demux` bench at ff_hot with doubled loads stopped on six wrong decisions of its 1 mV slicer. Its input lies
within about 1 mV of that slicer's untrimmed threshold (-0.39 mV) and history offset (0.8 mV at ff_hot in the
slicer bench), which the bench does not trim; the lane trims both slicers, and its ff_hot run with doubled loads
made no error. The run gives no timing figure, so it stands as a miss above.
