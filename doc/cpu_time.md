# CPU time of the sign-off

The Kauri receiver's sign-off runs every bench at each corner that its rows name, spread over the machine's cores.
This page gives the CPU minutes of each bench run, so that you can check that the whole of CI stays at or under
200 CPU-minutes, which lets a 2-core machine finish inside CI's 120 minutes.

The last CI, `.ci/run` on a clean clone of commit e84d90e with an empty HOME, took 26.2 minutes on 8 cores and
177.1 CPU-minutes in all, set-up and pytest included, from `/usr/bin/time` of the whole run. It fits the budget, with
23 CPU-minutes to spare. The lane takes 68 of them, and misses its own budget of 8 CPU-minutes a corner.

## Where the figures come from

The lane, model, chain-offset and logic benches print their own CPU time, with every simulation they wait for, as
`cpu_s`; their figures below are those of the last CI. The other figures are the user and system CPU time of one
`signoff sim signoff/kauri.toml BENCH --corner CORNER` run, from `/usr/bin/time`, on the design of this change,
except `delaystep`, `clock` and `demux`, whose cells are unchanged and whose figures come from the runs of the last
change. All of these runs shared an 8-core machine with four to ten other simulations, as CI's own runs do, so read
each figure as good to about a third. A bench run alone is faster: the lane at tt took 6.97 CPU-minutes alone and
14.15 in CI.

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
| chainoffset (CI) | every corner | 4.51 | 5.46 | 3.53 | 5.19 | 3.58 | 22.27 |
| model (CI) | every corner | 2.52 | 2.12 | 2.23 | 1.94 | 1.71 | 10.52 |
| lane (CI) | every corner | 14.15 | 13.69 | 12.88 | 13.72 | 13.38 | 67.82 |
| logic (CI) | once | 6.89 | - | - | - | - | 6.89 |
| pytest suite | once | 2.36 | - | - | - | - | 2.36 |
| sum | | | | | | | 173.67 |

The `tia` bench holds no row, so CI does not run it; it takes 0.03 CPU-minutes a corner. The lane's time is its
block measurements and fit (about 2 CPU-minutes), the training in Icarus (under a minute) and the 1 ps transient
(the rest). The model bench repeats the first two, as the specification asks of each bench.

## Benches outside CI

| command | CPU minutes | what it runs |
|---|---|---|
| `make crossed` | about 100 | each block's shortest bench at six crossed corners |
| `make lane-step` | about 130 | the lane at 1.25 ps and at 1 ps at every corner |

## Planted faults

No planted fault exists yet, so no fault reruns a row. Each one will rerun its row at every corner, so aim each at a
bench of well under a minute.
