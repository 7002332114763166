# CPU time of the sign-off

The Kauri receiver's sign-off runs every bench at each corner that its rows name, spread over the machine's cores.
This page gives the CPU minutes of each bench run and each planted fault's rerun, so that you can check the whole of
CI against its budget of 200 CPU-minutes, which would let a 2-core machine finish inside CI's 120 minutes.

The last CI, `.ci/run` on a clean clone of commit 9e73031 with an empty HOME on 8 cores, took 55.6 minutes and
229.1 CPU-minutes in all (13,430.5 s user and 315.1 s system), set-up and pytest included, from `/usr/bin/time` of
the whole run. It misses the budget by 29 CPU-minutes, and the miss stands in `signoff/pending` as `ci_cpu_time`.
The logic's OpenROAD flow, new in this CI, took 68.0 of them and the two new faults' reruns 4.8. Without those,
this CI would have taken about 156 CPU-minutes, against 228.8 in the CI before (commit 6933ab5).

## The lane alone

Machines differ about twofold here, so scale another machine's figures by the lane's time alone. On the machine of
the last CI, `make lane` (the lane at tt, with its block measurements, fit and training) took 7.8 CPU-minutes and
7.8 minutes of wall time at commit 9e73031 (`/usr/bin/time`, 465.0 s user and 3.0 s system). Nothing else ran
beside it but the flow of the same CI on two other cores. In CI the lane at tt printed 7.4 CPU-minutes.

| run | this machine | a machine twice as slow |
|---|---|---|
| `make lane` alone | 7.8 CPU-minutes | about 16 |
| CI on 8 cores | 229.1 CPU-minutes, 55.6 minutes | about 460 CPU-minutes |
| CI on 2 of these cores | 236.5 CPU-minutes, 119.8 minutes | about 240 minutes |

The 2-core figure is `.ci/run` on a clean clone of commit c8e97bf (the same circuits, benches and logic as
9e73031) with an empty HOME, confined to two cores of the same machine with `taskset -c 0,1`, so that `signoff`
ran two benches at a time; nothing else heavy ran beside it. It took 119.8 minutes and 236.5 CPU-minutes
(`/usr/bin/time`), inside CI's 120 minutes by 15 seconds, with SIGNOFF OPEN and all four faults caught. The
lanes took 7.6 to 8.5 CPU-minutes a corner there, against 6.9 to 7.5 on 8 cores. A machine twice as slow with 2
cores would need about 240 minutes, so CI does not fit one. An earlier 2-core run was stopped after 40 minutes,
because two lanes ran at half speed beside a KLayout DRC job on the other cores.

## Where the figures come from

The lane, wireload, model, chain-offset, offset, logic and flow benches print their own CPU time, with every
process they wait for, as `cpu_s`; their figures below are those of the last CI and add up to 183.2 CPU-minutes.
The other benches print none. Their figures are the wall time of each run in CI's folder, from its command file to
its last written file; each runs one ngspice process on one thread, so its CPU time is at most that. They add up to
33.9. The faults' reruns add 10.7 and pytest about 1.6 (its own CPU time in a run before CI). These parts add up to
229.4, a little over CI's measured 229.1, since the wall figures count some waiting for a core.

`signoff run` runs a bench only at the corners that its rows hold, and a row at conditions of its own only at the
corners it names: the `ctle` bench runs at ss_cold and ss_hot only, the `la` bench only at its crossed corners
(ss_cold and ss_hot with every passive at 0.8 times, ff_hot at 1.2 times), and the `demux`, `logic` and `flow`
benches once.

## Benches

| bench | corners in CI | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|---|
| detector | every corner | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.05 |
| meandac | every corner | 0.06 | 0.07 | 0.05 | 0.09 | 0.06 | 0.33 |
| headroom | every corner | 0.28 | 0.28 | 0.12 | 0.50 | 0.24 | 1.42 |
| ctle | ss_cold, ss_hot | - | 0.11 | 0.09 | - | - | 0.20 |
| slicer (with its crossed rows at ss_cold, ss_hot and ff_hot) | every corner | 0.85 | 0.77 + 0.99 | 0.71 + 0.93 | 1.20 | 0.86 + 0.93 | 7.24 |
| la (its crossed corners only) | ss_cold, ss_hot, ff_hot | - | 0.36 | 0.39 | - | 0.34 | 1.09 |
| delaystep | every corner | 0.94 | 0.95 | 0.95 | 0.98 | 1.00 | 4.82 |
| clock | every corner | 3.00 | 3.05 | 2.88 | 3.17 | 3.14 | 15.24 |
| demux | tt | 3.48 | - | - | - | - | 3.48 |
| chainoffset (cpu_s) | every corner | 3.11 | 3.42 | 2.36 | 3.31 | 2.34 | 14.54 |
| offset (cpu_s) | every corner | 4.23 | 4.07 | 4.00 | 4.11 | 4.13 | 20.54 |
| model (cpu_s) | every corner | 1.21 | 1.17 | 1.21 | 1.21 | 1.11 | 5.91 |
| lane (cpu_s) | every corner | 7.43 | 7.19 | 6.85 | 7.45 | 7.36 | 36.28 |
| wireload (cpu_s) | every corner | 6.81 | 6.68 | 6.34 | 7.49 | 7.14 | 34.46 |
| logic (cpu_s) | once | 3.45 | - | - | - | - | 3.45 |
| flow (cpu_s, 38.2 minutes on 2 threads) | once | 67.99 | - | - | - | - | 67.99 |
| pytest suite (519 tests, 108 s of wall time) | once | about 1.6 | - | - | - | - | about 1.6 |
| sum | | | | | | | 218.6 |

The `tia` bench holds no row, so CI does not run it; it takes 0.03 CPU-minutes a corner. A lane's time is its block
measurements and fit (about 1 CPU-minute), the training in Icarus (under a minute) and the 1 ps transient of about
15,000 time points (the rest). The model bench repeats the first two, as the specification asks of each bench.
The lane's budget is 8 CPU-minutes a corner with its measurements and training: in the last CI the lane took 6.9 to
7.5 and the wireload lane 6.3 to 7.5.

Against the CI before, the offset bench fell from 37.4 to 20.5 CPU-minutes, the chain-offset bench from 23.0 to
14.5, the model bench from 10.7 to 5.9 and the delay-step bench from about 17 to 4.8 (see the failure notes,
Sign-off time). The flow's time is detailed routing's two first passes over the whole block, about 21 CPU-minutes
each, and global routing's pin access; the guide Logic flow gives its steps.

## Planted faults

Each `[[fault]]` reruns its row's bench at every corner that the row holds, on a patched copy of the project. The
faults check took 207 s of the last CI's wall time.

| fault | row | bench rerun | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|---|---|
| `meandac_bit4_weight.patch` | `meandac_monotonic` | `meandac` | 0.07 | 0.06 | 0.04 | 0.09 | 0.06 | 0.32 |
| `meandac_bias_fins.patch` (cpu_s) | `training_time` | `model` | 1.06 | 1.09 | 1.15 | 1.13 | 1.08 | 5.51 |
| `logic_ctle_timeout.patch` (cpu_s) | `logic_failures` | `logic` | 3.39 | - | - | - | - | 3.39 |
| `flow_clk500_default_edges.patch` | `flow_crossing_window` | `flow`, stopped after the floorplan | 1.44 | - | - | - | - | 1.44 |
| sum | | | | | | | | 10.66 |

The model fault's reruns stop when training ends at the mean DAC's rail, and the flow fault's rerun stops after the
floorplan's timing, so both cost less than their benches.

## Benches outside CI

| command | CPU minutes | what it runs |
|---|---|---|
| `make wireload` | 278 (its last run) | the lane and the block benches at one and two times the wire load at every corner |
| `make crossed` | about 100 | each block's shortest bench at six crossed corners |
| `make lane-step` | about 130 | the lane at 1.25 ps and at 1 ps at every corner |
| `make scan` | 2.0 (its last run, at tt) | the model bench, then the logic's training and margin scan on the model |
| `make flow` | about 68 | the flow bench alone, as in CI |
