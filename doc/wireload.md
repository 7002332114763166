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

No run of `make wireload` on the front end that ships is recorded here. The README's results table gives the
`wireload_*` rows of the last sign-off run: the whole lane measured, fitted, trained and run at twice the wire load
at every corner. `make wireload` writes the margins of the lane and its blocks here.

<!-- end of wireload results -->

## Why the flagged margins move

Each flagged margin has a sentence here that names its figure as the tables do (BENCH.NAME, in backticks) and says
why doubling the wire load moves it so far; `benches/wireload.py` fails while one is missing. A rerun keeps this
section. The figures quoted come from the run above.
