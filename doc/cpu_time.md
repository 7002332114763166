# CPU time of the sign-off

The Kauri receiver's sign-off runs every bench at each corner that its rows name, spread over the machine's cores.
This page gives the CPU minutes of each bench run and each planted fault's rerun, so that you can check the whole of
CI against its budget of 200 CPU-minutes, which lets a 2-core machine finish inside CI's 120 minutes.

The last CI, `.ci/run` on a clean clone of commit 6933ab5 with an empty HOME, took 34.8 minutes on 8 cores and
228.8 CPU-minutes in all, set-up and pytest included, from `/usr/bin/time` of the whole run. It misses the budget by
29 CPU-minutes, and the miss stands in `signoff/pending` as `ci_cpu_time`; a 2-core machine would need about
115 minutes. The wireload lane (43.2) and the slicer offset bench (37.4) are the new runs of this change.

## Where the figures come from

The lane, wireload, model, chain-offset, offset and logic benches print their own CPU time, with every simulation
they wait for, as `cpu_s`; their figures below are those of the last CI. They add up to 156.6 CPU-minutes, and the
model fault's reruns to 9.0, which leaves 63.2 for the other benches, pytest and the set-up. The other figures below
are the user and system CPU time of one `signoff sim signoff/kauri.toml BENCH --corner CORNER` run, from
`/usr/bin/time`, made for an earlier change whose decks were the same but for the wire-load factor (and, for
`meandac`, its 1 Gohm shunt); they add up to 63.8, so read them as good to about a tenth.

The time of one run depends on what runs beside it. In the last CI the wireload lane took 6.2 to 6.7 CPU-minutes at
tt and the slow corners, which ran beside other lanes, and 11.8 and 12.1 at ff_cold and ff_hot, which ran later
beside the offset, chain-offset and delay-line benches. Four or eight copies of one lane transient side by side
took no more than one alone, so running fewer benches at once would not by itself bring CI inside its budget.

`signoff sim` of one corner also runs a bench's rows that hold at conditions of their own (the crossed-corner rows
of `slicer` and `la`) at that corner, while `signoff run` runs each such row only at the corners it names. So the
`slicer` and `la` figures below count the runs that `signoff run` makes: the measured time of a corner divided by
the variants `signoff sim` ran there, times the variants that `signoff run` needs there.

## Benches

| bench | corners in CI | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|---|
| detector | every corner | 0.03 | 0.03 | 0.03 | 0.02 | 0.02 | 0.13 |
| meandac | every corner | 0.09 | 0.13 | 0.08 | 0.11 | 0.07 | 0.48 |
| headroom | every corner | 0.39 | 0.34 | 0.15 | 0.65 | 0.27 | 1.80 |
| ctle | every corner | 0.24 | 0.12 | 0.16 | 0.25 | 0.13 | 0.90 |
| slicer (1, 2, 2, 1 and 2 runs) | every corner | 1.30 | 2.23 | 2.15 | 1.39 | 2.42 | 9.49 |
| la (its rows at crossed passives only) | ss_cold, ss_hot, ff_hot | - | 0.67 | 0.76 | - | 0.67 | 2.10 |
| delaystep | every corner | 3.38 | 3.06 | 3.34 | 3.62 | 3.27 | 16.67 |
| clock | every corner | 5.57 | 5.69 | 4.68 | 5.79 | 5.04 | 26.76 |
| demux | tt | 5.48 | - | - | - | - | 5.48 |
| chainoffset (CI) | every corner | 4.92 | 5.41 | 3.91 | 4.91 | 3.86 | 23.01 |
| offset (CI) | every corner | 7.70 | 7.03 | 7.25 | 7.94 | 7.50 | 37.42 |
| model (CI) | every corner | 2.10 | 2.03 | 1.94 | 2.45 | 2.20 | 10.72 |
| lane (CI) | every corner | 7.33 | 7.69 | 6.61 | 7.58 | 7.30 | 36.51 |
| wireload (CI) | every corner | 6.67 | 6.43 | 6.16 | 12.14 | 11.82 | 43.22 |
| logic (CI) | once | 5.67 | - | - | - | - | 5.67 |
| pytest suite (CI, 84 s of wall time) | once | 1.4 | - | - | - | - | 1.4 |
| sum | | | | | | | 221.8 |

The `tia` bench holds no row, so CI does not run it; it takes 0.03 CPU-minutes a corner. A lane's time is its block
measurements and fit (about 1 CPU-minute in the last CI), the training in Icarus (under a minute) and the 1 ps
transient of about 15,000 time points (the rest). The model bench repeats the first two, as the specification asks
of each bench. Against the CI before this change, the lane fell from 67.8 to 36.5 CPU-minutes, once every process
ran on one BLAS and OpenMP thread: numpy's OpenBLAS had spread each small fit over all 8 cores and spun there.

## Planted faults

Each `[[fault]]` reruns its row's bench at every corner on a patched copy of the project.

| fault | row | bench rerun | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|---|---|
| `meandac_bit4_weight.patch` | `meandac_monotonic` | `meandac` | about 0.1 | about 0.1 | about 0.1 | about 0.1 | about 0.1 | about 0.5 |
| `meandac_bias_fins.patch` (CI) | `training_time` | `model` | 1.61 | 1.62 | 1.73 | 1.98 | 2.08 | 9.02 |

The model fault's reruns stop when training ends at the mean DAC's rail, so they cost less than the model bench.
The faults check took 225 s of the last CI's wall time.

## Benches outside CI

| command | CPU minutes | what it runs |
|---|---|---|
| `make wireload` | 278 (its last run) | the lane and the block benches at one and two times the wire load at every corner |
| `make crossed` | about 100 | each block's shortest bench at six crossed corners |
| `make lane-step` | about 130 | the lane at 1.25 ps and at 1 ps at every corner |
