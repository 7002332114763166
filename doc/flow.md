# Logic flow

The Kauri receiver's logic, `rx_logic` and its modules in `rtl/`, goes through the stock OpenROAD flow's ASAP7
platform from RTL to a routed, checked block. The flow bench `flow` runs it and reads the flow's own reports for the
sign-off rows: the worst setup and hold slack at the slow and fast corners under a 5 % derate, the violations left
after routing and the errors of the platform's DRC deck, the derate and both clock periods as the flow loaded them,
and the window over which the flow checks the 1 GHz to 500 MHz crossing in `rx_deser2`.

You run it through the sign-off, once:

    make flow

This runs `signoff sim signoff/kauri.toml flow --corner tt --out build/flow` and copies the routed block's picture
to `doc/plots/flow_routed.png`. `signoff run` runs the same bench once, since the flow times its own corners.

## What the flow does

The configuration is `flow/config.mk` with the constraints `flow/constraint.sdc`; `benches/flow.py` runs the flow's
make targets from `$FLOW_HOME` with its work folder in the bench's run folder, so nothing is written under
`$FLOW_HOME`. `flow/report.tcl` writes the timing reports that the bench reads, and `flow/draw.py` draws the
routed block in KLayout.

| step | what runs | settings |
|---|---|---|
| synthesis | Yosys with read_slang, which reads every file of `rtl/` at once | slow Liberty (CORNER = WC); adders left to abc |
| floorplan | OpenROAD | 40 % core utilisation, square |
| crossing check | `flow/report.tcl` at the floorplan | the bench stops here when the crossing's window is off |
| placement | OpenROAD, timing and routability driven | density 0.48 |
| clock trees | OpenROAD, then setup and hold repair at both corners | 10 ps hold margin |
| global routing | OpenROAD, with pin access | no repair after it |
| detailed routing | OpenROAD | the access points of global routing |
| finish | OpenROAD extraction (OpenRCX), GDS merge in KLayout | |
| DRC | the platform's KLayout deck on the GDS | |
| reports | `flow/report.tcl` on the routed block with its extracted parasitics | both corners |

The stock Verilog frontend stops at the package `rtl/rx_pkg.sv`, so synthesis reads the RTL through slang
(`SYNTH_HDL_FRONTEND = slang`). The platform's own full and half adders ripple: with them the PRBS checker's error
counters missed clk500 by 156 ps at the slow corner after clock tree synthesis, so the configuration leaves adders to
abc. Detailed routing reuses the pin access that global routing stored in the database, which saves about 13
CPU-minutes; this holds because nothing changes the netlist between the two routers.

## Clocks and constraints

Both clocks come from the lane's TSPC dividers. clk1g is the third divider's output. The fourth divider runs on
clk1g's complement, so clk500 rises one divider delay after clk1g falls. `rx_deser2` launches its pair register on
clk1g rising and its word register captures on clk500 rising, so the crossing's setup window is half a clk1g period
plus the divider's delay, about 507 ps, not the 1 ns that two clocks with default edges would give.

| clock | port | period | waveform | latency at the source |
|---|---|---|---|---|
| clk1g | `clk1g_i` | 1000 ps | rises at 0, falls at 500 ps | none |
| clk500 | `clk500_i` | 2000 ps | generated from clk1g's falling edges 2, 4 and 6: rises at 500, falls at 1500 ps | early 7.31 ps, late 16.62 ps |

| ports | clock | delay | from |
|---|---|---|---|
| `d16_i` | clk1g rising | 13.36 ps least, 39.55 ps greatest | the trees' last level, clk1g rising to a change of d16 |
| `psel_i`, `penable_i`, `pwrite_i`, `paddr_i`, `pwdata_i` | clk500 | 0 to 600 ps | 30 % of clk500's period outside, from clk500 at its port |
| every output | clk500 | 0 to 600 ps | the same share |
| `rst_ni` | none | at most 500 ps to the synchronisers, no removal check | asynchronous |

The divider's delay and the trees' clock-to-output come from the demux bench, which carries the lane's dividers and
trees with the logic's loads on clk1g, clk500 and d16. `flow/clock_figures.py` runs it at every corner and writes
the least and greatest of each into `flow/clock_figures.tcl`, which the constraints read. The figures below come
from that run of 2026-12-21 on the schematic.

| corner | divider delay, least | divider delay, greatest | trees' clock to d16, least | greatest |
|---|---|---|---|---|
| tt | 10.75 ps | 11.37 ps | 18.74 ps | 26.96 ps |
| ss_cold | 15.01 ps | 15.68 ps | 26.02 ps | 36.76 ps |
| ss_hot | 16.01 ps | 16.62 ps | 27.28 ps | 39.55 ps |
| ff_cold | 7.31 ps | 7.96 ps | 13.36 ps | 19.29 ps |
| ff_hot | 7.68 ps | 8.27 ps | 13.73 ps | 20.62 ps |

The early latency of clk500 is the least divider delay, 7.31 ps at ff_cold, and its late latency the greatest,
16.62 ps at ss_hot, so a setup check on the crossing takes the shortest window and a hold check the longest. The
input delays of `d16_i` bound the trees' clock-to-output the same way.

The reset `rst_ni` reaches only the two reset synchronisers, one in each clock domain, which assert at once and
release on their own clock. The constraints bound its path to them and leave out the removal check that the
synchronisers make unnecessary.

## Corners and derate

The flow synthesises at the slow Liberty corner and then places, repairs and times at two corners in one session.

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | ASAP7 RVT SS, NLDM | 0.63 V | 100 °C |
| fast | ASAP7 RVT FF, NLDM | 0.77 V | 25 °C |

Every cell and net delay, clock and data, is derated by 5 % both ways (`set_timing_derate -early 0.95` and
`-late 1.05`), and the bench reads the derate back from the constraints as the flow wrote them.

## Results

These figures come from the flow bench in CI's `signoff run` of commit 9e73031 on 2026-12-21, on two cores; an
earlier `make flow` on the same RTL gave the same slacks, counts and area. Every slack is taken from OpenSTA's
reports on the routed block with the parasitics
that OpenRCX extracted, under the 5 % derate.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | 223.75 ps (clk500, the PRBS checker's error count) | 394.56 ps (reset recovery in `rx_deser2`) | `flow_setup_slack`, 0.224 ns |
| worst hold slack | 61.50 ps | 20.89 ps (clk500, a register of the register bus) | `flow_hold_slack`, 0.021 ns |
| crossing, setup of the word register | 468.91 ps | 511.75 ps | |
| crossing, recovery of the word register from clk1g's reset | 347.85 ps | 464.54 ps | `crossing_slack_ns`, 0.348 ns |
| crossing window checked | 507.31 ps | 507.31 ps | `flow_crossing_window`, 0 ps off the lane's |
| clock periods as loaded | clk1g 1.0 ns, clk500 2.0 ns | | `flow_clk1g_period`, `flow_clk500_period` |
| derate as loaded | 5 % | 5 % | `flow_derate` |

| figure | value |
|---|---|
| violations left after detailed routing | 0 (`route_violations`) |
| errors of the platform's DRC deck | not run, so `flow_drc` has no figure (see Limits) |
| cells, without 41,057 fill and 1,217 tap cells | 24,932, of which 4,963 registers and 722 hold buffers |
| cell area | 3,801 µm² on a die of 98.1 µm × 98.1 µm, 43 % utilised |
| CPU time | 68.0 minutes |
| wall time | 38.2 minutes on 2 cores, beside the rest of CI |
| peak memory | 8.4 GB, in detailed routing |

Detailed routing takes most of the time (50.3 CPU-minutes, 25.7 minutes of wall time), then global routing with
its pin access (8.0 and 4.2), placement (3.7 and 2.6), the final report with extraction (1.6 and 1.3) and clock tree
synthesis (1.4 and 0.9); synthesis and the floorplan take under a minute each. Pin access and detailed routing
take the same CPU time on one thread and on two, so the bench runs the flow on `NUM_CORES` cores when you set it,
and otherwise on as many as the machine has, up to two.

## The routed block

![Routed block](plots/flow_routed.png)

## Planted fault

`tests/faults/flow_clk500_default_edges.patch` declares clk500 as a clock of its own with default edges. The flow
then checks the crossing over clk1g's whole period, 1007.31 ps against the lane's 507.31 ps, and the bench stops
after the floorplan with a window error of 500 ps and exit code 0, so the `flow_crossing_window` row fails. The
stopped run took 1.5 CPU-minutes (1.4 minutes of wall time) in a patched copy of the project on 2026-12-21.
`tests/test_flow.py` checks that the patch applies cleanly to a copy of `flow/` and times the patched and the clean
constraints on a netlist of one crossing register pair in OpenSTA, which gives the same 500 ps and 0 ps.

## Limits

The flow's `make lvs` fails as installed, so nothing here depends on it.

The bench does not run the platform's KLayout DRC deck, so it prints no `drc_errors` and the `flow_drc` row stays
unmeasured. On an earlier netlist of this block (33,300 cells) the deck spent 25 of its first 33 CPU-minutes in one
rule, GATE.ACTIVE.S.4, a third of the way through its 561 lines, without finishing. On the routed block of this page
it stayed in rule ACTIVE.W.2, line 186, until the out-of-memory killer stopped it at 15.8 GB after 36.8
CPU-minutes, with other runs holding about 14 GB beside it, and KLayout's hierarchical and tiled modes stalled in
the same rule. On the platform's own gcd example, routed here in 2.3 minutes, it flags 41 errors: 22 of GATE.S.1 at cell abutments, 4 inside the stock
flip-flop DFFHQx4 (LIG.S.4-5 and V1.S.4), 1 more of V1.S.4 at the top level, 5 in the power grid's via arrays (V2.M3,
V4.M5 and V5.M6 AUX rules) and 9 under a rule with no name. A clean deck result would need both a faster deck and
cells and a grid that pass it.

The configuration is of kind `models`, so `signoff` does not time the block itself. It judges the figures that the
bench reads from the flow's own timing, routing and constraint reports.
