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

No run has been made in `build/wireload` yet, so every figure below is missing. No lane run gave its count of bits.

### tt

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | missing | missing | – | – |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | missing | missing | – | – |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_mv` | – | missing | missing | – | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | missing | missing | – | – |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | missing | missing | – | – |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | missing | missing | – | – |  |
| bit errors | `lane.errors` | ≤ 0 bits | missing | missing | – | – |  |
| bits compared | `lane.bits` | ≥ 127 bits | missing | missing | – | – |  |
| training time | `lane.train_time_us` | ≤ 100 us | missing | missing | – | – |  |
| trained CTLE code | `lane.trained_ctle` | – | missing | missing | – | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | missing | missing | – | – |  |
| trained offset code | `lane.trained_offset` | – | missing | missing | – | – |  |
| trained autozero | `lane.trained_autozero` | – | missing | missing | – | – |  |
| trained trim, even | `lane.trained_trim_even` | – | missing | missing | – | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | missing | missing | – | – |  |
| trained delay code | `lane.trained_delay` | – | missing | missing | – | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | missing | missing | – | – |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | missing | missing | – | – |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | missing | missing | – | – |  |
| LA gain | `la.gain_db` | ≥ 20 dB | missing | missing | – | – |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | missing | missing | – | – |  |
| delay range | `clock.range_ps` | ≥ 94 ps | missing | missing | – | – |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | missing | missing | – | – |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### ss_cold

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | missing | missing | – | – |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | missing | missing | – | – |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_mv` | – | missing | missing | – | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | missing | missing | – | – |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | missing | missing | – | – |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | missing | missing | – | – |  |
| bit errors | `lane.errors` | ≤ 0 bits | missing | missing | – | – |  |
| bits compared | `lane.bits` | ≥ 127 bits | missing | missing | – | – |  |
| training time | `lane.train_time_us` | ≤ 100 us | missing | missing | – | – |  |
| trained CTLE code | `lane.trained_ctle` | – | missing | missing | – | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | missing | missing | – | – |  |
| trained offset code | `lane.trained_offset` | – | missing | missing | – | – |  |
| trained autozero | `lane.trained_autozero` | – | missing | missing | – | – |  |
| trained trim, even | `lane.trained_trim_even` | – | missing | missing | – | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | missing | missing | – | – |  |
| trained delay code | `lane.trained_delay` | – | missing | missing | – | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | missing | missing | – | – |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | missing | missing | – | – |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | missing | missing | – | – |  |
| LA gain | `la.gain_db` | ≥ 20 dB | missing | missing | – | – |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | missing | missing | – | – |  |
| delay range | `clock.range_ps` | ≥ 94 ps | missing | missing | – | – |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | missing | missing | – | – |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### ss_hot

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | missing | missing | – | – |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | missing | missing | – | – |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_mv` | – | missing | missing | – | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | missing | missing | – | – |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | missing | missing | – | – |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | missing | missing | – | – |  |
| bit errors | `lane.errors` | ≤ 0 bits | missing | missing | – | – |  |
| bits compared | `lane.bits` | ≥ 127 bits | missing | missing | – | – |  |
| training time | `lane.train_time_us` | ≤ 100 us | missing | missing | – | – |  |
| trained CTLE code | `lane.trained_ctle` | – | missing | missing | – | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | missing | missing | – | – |  |
| trained offset code | `lane.trained_offset` | – | missing | missing | – | – |  |
| trained autozero | `lane.trained_autozero` | – | missing | missing | – | – |  |
| trained trim, even | `lane.trained_trim_even` | – | missing | missing | – | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | missing | missing | – | – |  |
| trained delay code | `lane.trained_delay` | – | missing | missing | – | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | missing | missing | – | – |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | missing | missing | – | – |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | missing | missing | – | – |  |
| LA gain | `la.gain_db` | ≥ 20 dB | missing | missing | – | – |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | missing | missing | – | – |  |
| delay range | `clock.range_ps` | ≥ 94 ps | missing | missing | – | – |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | missing | missing | – | – |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### ff_cold

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | missing | missing | – | – |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | missing | missing | – | – |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_mv` | – | missing | missing | – | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | missing | missing | – | – |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | missing | missing | – | – |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | missing | missing | – | – |  |
| bit errors | `lane.errors` | ≤ 0 bits | missing | missing | – | – |  |
| bits compared | `lane.bits` | ≥ 127 bits | missing | missing | – | – |  |
| training time | `lane.train_time_us` | ≤ 100 us | missing | missing | – | – |  |
| trained CTLE code | `lane.trained_ctle` | – | missing | missing | – | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | missing | missing | – | – |  |
| trained offset code | `lane.trained_offset` | – | missing | missing | – | – |  |
| trained autozero | `lane.trained_autozero` | – | missing | missing | – | – |  |
| trained trim, even | `lane.trained_trim_even` | – | missing | missing | – | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | missing | missing | – | – |  |
| trained delay code | `lane.trained_delay` | – | missing | missing | – | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | missing | missing | – | – |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | missing | missing | – | – |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | missing | missing | – | – |  |
| LA gain | `la.gain_db` | ≥ 20 dB | missing | missing | – | – |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | missing | missing | – | – |  |
| delay range | `clock.range_ps` | ≥ 94 ps | missing | missing | – | – |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | missing | missing | – | – |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### ff_hot

| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |
|---|---|---|---|---|---|---|---|
| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | missing | missing | – | – |  |
| eye width | `lane.eye_width_ui` | ≥ 0.5 UI | missing | missing | – | – |  |
| sampling offset | `lane.sampling_offset_ui` | -0.1 to 0.1 UI | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_pct` | -10 to 10 % | missing | missing | – | – |  |
| eye centre | `lane.eye_centre_mv` | – | missing | missing | – | – |  |
| latency | `lane.latency_ns` | ≤ 6 ns | missing | missing | – | – |  |
| energy | `lane.energy_pj_per_bit` | ≤ 1.2 pJ/bit | missing | missing | – | – |  |
| model agreement | `lane.model_eye_error_pct` | ≤ 20 % | missing | missing | – | – |  |
| bit errors | `lane.errors` | ≤ 0 bits | missing | missing | – | – |  |
| bits compared | `lane.bits` | ≥ 127 bits | missing | missing | – | – |  |
| training time | `lane.train_time_us` | ≤ 100 us | missing | missing | – | – |  |
| trained CTLE code | `lane.trained_ctle` | – | missing | missing | – | – |  |
| trained mean DAC code | `lane.trained_meandac` | – | missing | missing | – | – |  |
| trained offset code | `lane.trained_offset` | – | missing | missing | – | – |  |
| trained autozero | `lane.trained_autozero` | – | missing | missing | – | – |  |
| trained trim, even | `lane.trained_trim_even` | – | missing | missing | – | – |  |
| trained trim, odd | `lane.trained_trim_odd` | – | missing | missing | – | – |  |
| trained delay code | `lane.trained_delay` | – | missing | missing | – | – |  |
| TIA bandwidth | `tia.bandwidth_ghz` | ≥ 8 GHz | missing | missing | – | – |  |
| CTLE peaking, code 0 | `ctle.peaking_code0_db` | ≤ 3 dB | missing | missing | – | – |  |
| CTLE peaking, code 15 | `ctle.peaking_code15_db` | ≥ 15 dB | missing | missing | – | – |  |
| LA gain | `la.gain_db` | ≥ 20 dB | missing | missing | – | – |  |
| slicer resolution, 1 mV | `slicer.resolve_1mv_ps` | ≤ 45 ps | missing | missing | – | – |  |
| delay range | `clock.range_ps` | ≥ 94 ps | missing | missing | – | – |  |
| largest delay step | `clock.step_max_ps` | ≤ 5 ps | missing | missing | – | – |  |
| demux setup margin | `demux.setup_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |
| demux hold margin | `demux.hold_margin_min_ps` | ≥ 15 ps | missing | missing | – | – |  |

### Flagged margins

- none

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

- `lane` at tt: not run
- `wireload` at tt: not run
- `demux` at tt: not run
- `clock` at tt: not run
- `slicer` at tt: not run
- `la` at tt: not run
- `ctle` at tt: not run
- `tia` at tt: not run
- `lane` at ss_cold: not run
- `wireload` at ss_cold: not run
- `demux` at ss_cold: not run
- `clock` at ss_cold: not run
- `slicer` at ss_cold: not run
- `la` at ss_cold: not run
- `ctle` at ss_cold: not run
- `tia` at ss_cold: not run
- `lane` at ss_hot: not run
- `wireload` at ss_hot: not run
- `demux` at ss_hot: not run
- `clock` at ss_hot: not run
- `slicer` at ss_hot: not run
- `la` at ss_hot: not run
- `ctle` at ss_hot: not run
- `tia` at ss_hot: not run
- `lane` at ff_cold: not run
- `wireload` at ff_cold: not run
- `demux` at ff_cold: not run
- `clock` at ff_cold: not run
- `slicer` at ff_cold: not run
- `la` at ff_cold: not run
- `ctle` at ff_cold: not run
- `tia` at ff_cold: not run
- `lane` at ff_hot: not run
- `wireload` at ff_hot: not run
- `demux` at ff_hot: not run
- `clock` at ff_hot: not run
- `slicer` at ff_hot: not run
- `la` at ff_hot: not run
- `ctle` at ff_hot: not run
- `tia` at ff_hot: not run

### CPU time

No run has a CPU time. OUT is the folder given to `--out`.

| corner | bench | wire loads | command | CPU-minutes | state |
|---|---|---|---|---|---|
| tt | `lane` | 1× | `–` | – | not run |
| tt | `wireload` | 2× | `–` | – | not run |
| tt | `demux` | 1×, 2× | `–` | – | not run |
| tt | `clock` | 1×, 2× | `–` | – | not run |
| tt | `slicer` | 1×, 2× | `–` | – | not run |
| tt | `la` | 1×, 2× | `–` | – | not run |
| tt | `ctle` | 1×, 2× | `–` | – | not run |
| tt | `tia` | 1×, 2× | `–` | – | not run |
| ss_cold | `lane` | 1× | `–` | – | not run |
| ss_cold | `wireload` | 2× | `–` | – | not run |
| ss_cold | `demux` | 1×, 2× | `–` | – | not run |
| ss_cold | `clock` | 1×, 2× | `–` | – | not run |
| ss_cold | `slicer` | 1×, 2× | `–` | – | not run |
| ss_cold | `la` | 1×, 2× | `–` | – | not run |
| ss_cold | `ctle` | 1×, 2× | `–` | – | not run |
| ss_cold | `tia` | 1×, 2× | `–` | – | not run |
| ss_hot | `lane` | 1× | `–` | – | not run |
| ss_hot | `wireload` | 2× | `–` | – | not run |
| ss_hot | `demux` | 1×, 2× | `–` | – | not run |
| ss_hot | `clock` | 1×, 2× | `–` | – | not run |
| ss_hot | `slicer` | 1×, 2× | `–` | – | not run |
| ss_hot | `la` | 1×, 2× | `–` | – | not run |
| ss_hot | `ctle` | 1×, 2× | `–` | – | not run |
| ss_hot | `tia` | 1×, 2× | `–` | – | not run |
| ff_cold | `lane` | 1× | `–` | – | not run |
| ff_cold | `wireload` | 2× | `–` | – | not run |
| ff_cold | `demux` | 1×, 2× | `–` | – | not run |
| ff_cold | `clock` | 1×, 2× | `–` | – | not run |
| ff_cold | `slicer` | 1×, 2× | `–` | – | not run |
| ff_cold | `la` | 1×, 2× | `–` | – | not run |
| ff_cold | `ctle` | 1×, 2× | `–` | – | not run |
| ff_cold | `tia` | 1×, 2× | `–` | – | not run |
| ff_hot | `lane` | 1× | `–` | – | not run |
| ff_hot | `wireload` | 2× | `–` | – | not run |
| ff_hot | `demux` | 1×, 2× | `–` | – | not run |
| ff_hot | `clock` | 1×, 2× | `–` | – | not run |
| ff_hot | `slicer` | 1×, 2× | `–` | – | not run |
| ff_hot | `la` | 1×, 2× | `–` | – | not run |
| ff_hot | `ctle` | 1×, 2× | `–` | – | not run |
| ff_hot | `tia` | 1×, 2× | `–` | – | not run |

<!-- end of wireload results -->

## Why the flagged margins move

Each flagged margin needs a sentence here that names its figure as the tables do (BENCH.NAME, in backticks) and
says why doubling the wire load moves it so far; `benches/wireload.py` fails while one is missing. A rerun keeps this
section.
