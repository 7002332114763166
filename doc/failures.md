# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic, at the corner named.

## TIA half

- **A full cascode inverter could not stay saturated at 0.665 V.** The PMOS Vdsat is about 0.19 V at ss_hot, so two
  PMOS devices need 0.38 V, while 400 uA of photocurrent lifts the output by 0.16 V. Fix: no PMOS cascode; the
  cascode stays on the NMOS side.
- **The self-biased inverter lost half its current at ss_cold.** The current per fin at the trip point falls to about
  half of tt. Fix: the PMOS gate is AC coupled and biased from a replica of iref on vb1.
- **Bandwidth was 5.2 GHz at ss_hot.** The undecoupled cascode gate (about 2 kohm) followed the output through Cgd,
  so the output looked like about 100 fF. Fix: 2 pF on vb2 inside the TIA, giving 8.2 GHz.
- **The output sat at 0.31 V at tt.** The low-density NMOS input, sized for bandwidth, sets the input low. Fix: Rlift
  from the input to vss, which raises the output by Rf/Rlift of the input level.
- **The NMOS input reached the triode edge at ff_hot.** The cascode source was set by 20 uA times a resistor, which
  moves with rfac. Fix: a transistor-only self-cascode generator for vb2 at 24 uA.

## Bias and mean DAC

- **Bias outputs ranged from 18 to 26 uA over corners.** The plain NMOS sinks sat at 0.43 V of Vds against 0.22 V in
  the reference. Fix: cascoded sinks from a two-diode reference.
- **The DAC sweep did not converge at ss_hot.** Large code jumps between sweep points defeated gmin and source
  stepping. Fix: more iterations (itl1, itl2 at 500) in the bench.

- **A planted fault lost the mean DAC bench's operating point at tt.** With bit 4 of the DAC at half weight, the
  bench's sweep found no operating point at code 0 and gave no figure, so the fault read as a bench error rather
  than a missed row. The clean bench had converged only through ngspice's transient fallback. Fix: a 1 Gohm shunt on
  every node, as in the lane (under 1 nA a node against the 1 uA step); the operating point now converges directly,
  and the faulty DAC reads a step of -7.2 to -8.1 uA at every corner.

## CTLE

- **The operating point fell back to a transient start at code 0.** Switched-off capacitor nodes floated. Fix: 200 kohm
  bleed resistors across each capacitor switch.
- **Code 0 peaked by 4.6 dB at ss_cold.** A fixed 8 % of the degeneration capacitance put a 3.4 GHz zero in stage 1.
  Fix: the capacitors are switched by the code, with 1.5 % left fixed.
- **With no fixed capacitance, code 0 read -0.6 dB of peaking,** which meets the 3 dB row only by being negative.
  Fix: the fixed 1.5 %.
- **Peaking was 21.1 dB at ss_hot against 22 dB.** Weak-inversion gm/I falls by about 24 % from 0 to 85 C. Fix: the
  degeneration resistors of stages 1 and 2 raised by about 40 % and the shunt load set for the gain.
- **The single-sided drive gave 13 dB of common-mode gain at 8 GHz.** The common-mode load was 2.3 times the
  differential one, and source capacitance shunted the tails. Fix: 200 fF at the shunt's midpoint.
- **That capacitor made the common-mode loop ring at 0.9 GHz.** Fix: separate 40 kohm sense resistors.

## Front end for margin

Figures in these notes come from a front-end deck of the schematic (TIA pair, mean DAC, CTLE, LA with its offset
DAC, both slicers), AC from the photocurrent to the LA's input at every CTLE code and `.noise` at a few, with the
statistical error rate at 200 uApp, 1 ps rms of jitter, the best phase and threshold and the best code. BER figures
are -log10, with the noise integrated to 12 GHz and, in brackets, to 40 GHz.

- **The first front end reached 4.9 (3.5) at tt and 1.8 (1.4) at ff_hot.** 2.4 to 3.1 mV of noise to 12 GHz against
  a main cursor of 20 to 34 mV, and the sum of the other cursors as large as the main one at ff_hot. Fix: the
  redesign in the front-end guide (Front end, section Design).
- **A band-limit capacitor across CTLE3's outputs could not suit both process extremes.** 8 fF (16 fF on the double
  width) brought ff_hot to 11 GHz and 14.6 (11.0), and ss_hot to 5.0 GHz and 6.5 (6.1). The pole moves with
  rfac × cfac, 2.25 times over the corners, and the slow corner has slow transistors besides. Fix: no capacitor;
  the chain's own poles give 10 GHz at tt. Next step: a band limit that does not move with rfac × cfac.
- **CTLE3 on the complement of the code broke `ctle_peaking_low`.** A slow corner wants less low-frequency boost and
  more high-frequency boost than a fast one, so CTLE3 took the inverted code. At the shared code 0 CTLE3 sat at its
  own code 15, where taking out its resistor slices lifts 8 GHz over DC by about 4 dB: code 0 peaked by 8.2 dB at
  ss_cold with a 5 fF `cdeg`, and 7.1 dB with 1.8 fF, against 3. Fix: CTLE3 held at code 0 as a flat gain stage.
- **CTLE3 on the code with a 5 fF `cdeg` over-peaked ff_hot.** Its zero rose with the code, so the codes that
  flatten the low frequencies at ff_hot lifted 6 to 8 GHz by 2 dB and left a first post-cursor of -6 mV: 6.4 (3.8)
  at ff_hot. Fix: CTLE3 flat, as above.
- **Resistor slices at a quarter of their weight did not help the slow corner.** With the code moving mainly the
  capacitors of CTLE1 and CTLE2, so that it would move their zeros more than their boost, ss_hot read 9.5 against
  9.3 at a fixed 1.5 mV of noise. Fix: the slices as they were.
- **An offset DAC at half its current lost the operating point.** With 50 uA tails and sources and its resistors
  doubled, the front-end deck found no operating point at tt and at ff_hot at some CTLE codes (gmin and source
  stepping both failed), for 0.3 mV less noise at the LA's input. Fix: none kept.
- **The offset DAC missed `offset_coverage` by 38 to 55 mV.** CTLE3 at double width halves the load into which the DAC
  steers its current, so its reach fell from about ±130 to ±67 mV, while the DC swing at code 0 grew with the TIA's
  gain. A first fix at 2.4 times the DAC's current (240 uA tails and sources) reached ±124 to ±160 mV and met the
  row at tt, ss_hot, ff_cold and ff_hot (16.9 to 24.7 mV), but missed it by 10.3 mV at ss_cold, where half the DC
  swing at code 0 is 49.7 mV against 36.5 before. Fix: 2.8 times the current (280 uA tails and sources), 9.4 to
  40.4 mV of margin over the five corners. The DAC's noise at the LA's input did not fall (0.95 mV to 12 GHz at ff_hot
  at 2.4 times the current, 0.82 mV in the first design). Next step: a DAC whose reach does not scale with CTLE3's
  load, such as one that steers current into a resistor of its own.
- **The lane at ff_hot lost its operating point at the trained codes.** Training on the model picked CTLE code 15,
  mean DAC 157, offset 4, trims 5 and 4, delay 27; the lane deck's operating point then failed (gmin and source
  stepping and the transient start all failed). The same deck with the first design's TIA, CTLE and offset DAC fails
  too at those codes, and also with CTLE code 8, while the new design at CTLE code 8 converges. So the deck's
  operating point is fragile at some codes whatever the front end. The lane bench has no second try with another
  solver or start, as the model's decks have. Next step: that retry in the lane bench.
- **Parameterised fin counts broke the chain-offset bench.** A `scale` parameter on the CTLE stage wrote fin counts
  as expressions, which the mismatch benches read as numbers to draw each device's threshold. Fix: the stage at
  double width with literal sizes, and the degeneration values in the parent halved.
- **CTLE3 held at code 0 left the specification's CTLE.** The specification tunes all three stages with the one
  shared code. Fix: CTLE3 takes the code with its slices at a quarter of their conductance (`sliceweight`) and its
  zero near 30 GHz, so that it lifts the band's top by about 2 dB and leaves code 0 flat.
- **Training kept CTLE code 15 at ff_hot, the top of the range.** Lower zeros in CTLE1 and CTLE2 (`cdeg` 2.6 pF and
  117 fF) move the fast corners' codes down, but the larger fixed degeneration capacitors that scale with `cdeg` took
  `ctle_peaking_low` to 3.18 dB at ss_cold against 3. Fix: the fixed capacitors held at their earlier 30 and 1.35 fF
  (`cfixed`), 2.35 dB.
- **The lane lost its operating point at ff_hot at the trained codes.** gmin and source stepping both fail there with
  the 1 Gohm shunt, with the first front end too. Fix: on a lost operating point the lane bench runs the deck again
  with a 100 Mohm shunt, which converges at those codes.
- **The behavioural reference lane makes errors on the new parents.** Its stages follow the parents' `rdeg` and
  `cdeg`, and with CTLE1 and CTLE2's zeros lower and CTLE3's near 30 GHz its sampling instant lies 0.44 to 0.50 UI
  from its eye's centre, while its delay line reaches only about 3.4 ps. Fix: none yet; the test is marked as an
  expected failure and listed as pending.
- **The kept CTLE code lies 2 to 7 codes from the model's best at 1e-12.** The search's two finalists are the widest
  codes at the 4e-3 contour, whose opening grows with the code while the noise grows with it, so the best code at
  1e-12 (9 at tt, 11 at ss, 12 at ff) is never probed for its zero-error edges. A first LA limiting fit with four
  poles and one with six moved the kept code at ff_hot from 14 to 5, as the noisy windows fell otherwise. Next step:
  finalists spread over the codes, or a zero-error probe at every code within the 100 us of training.
- **Training on the 5 dB per decade detector at ff_hot finds no open code.** The specification's detector trains
  at codes 12 to 15 at the fast corners, so the slower tail needs more low-frequency boost than code 15 gives. Next
  step: a wider range for CTLE1's zero.

## Lane

- **Every block inside the lane had no supply.** ngspice 45 reads a port past the hundredth of a subcircuit as a
  parameter when one of that name exists; rx_lane had 117 ports with vdd last, and the corner header defines vdd, so
  the blocks were wired to a node named `{vdd}`. Fix: vdd and vss are the first ports of rx_lane, and a test keeps
  every supply port before the hundredth.
- **The lane's operating point did not converge.** The gates used as load capacitors in the delay line leave inner
  device nodes with no DC path, and the dynamic TSPC nodes are bistable. Fix: `.option rshunt=1e9` in the lane deck,
  a 1 Gohm shunt on every node that draws under 1 nA.
- **The first delay codes missed the eye's centre by up to 0.28 UI.** At delay code 32 the sampling instant sat
  -0.24 UI from the centre at tt, -0.28 UI at ss_cold and +0.26 UI at ff_hot, against 0.1 UI. Cause: the codes were
  set before the clock path's delay was known. Fix: per-corner hand codes in `benches/lane.py` from those offsets,
  until training sets them.

- **The lane's log check first stopped on every run.** ngspice prints "singular matrix" while gmin or source
  stepping searches for the operating point, and at ff_hot every stepping fails before the transient start finds
  it. Cause: the check read the warning as an abort. Fix: a singular matrix fails the run only when no stepping and
  no transient start finishes after it.

- **The d_cosim bridges ran the logic at 1 ns resolution.** The SystemVerilog wrapper had no timescale, so
  Icarus rounded every 1 ps bridge delay up. Fix: `timescale 1ps/1ps` in the lane's wrapper.
- **The lane ran past its last payload word.** The transient ran a fixed time after the payload. Fix: a stop flag
  from the word compare ends the run one word after the last payload word.
- **Longer time steps moved lane figures by more than 2 % of their scale.** At 2 ps the slicer clock came 0.6 ps
  later than at 1 ps, 10 % of the sampling offset's limit; at 1.25 ps the sampling offset moved by 2.2 % of its
  scale at ff_cold and ff_hot and the eye's centre by 2.3 % at ff_hot, for about a tenth less CPU time. Cause: the
  delay line's edges carry most of the step's error. Fix: the lane keeps 1 ps, with KLU, which took 23 % less
  time than the default solver.
- **A preamble from the zero level cost 16 % of the lane's time.** From the zero level, even 79 bits of preamble
  still moved the eye's centre by 0.5 ps, because the CTLE's low-frequency zero settles slowly. Fix: the
  photocurrent holds its mean until the data start; 47 bits from the mean gave the eye of 79 and 143 bits to four
  digits, and the preamble is 32 to 63 bits.
- **The lane missed its budget of 8 CPU-minutes a corner.** An earlier run at tt alone took 6.97 CPU-minutes with
  its block measurements, fit and training, but CI's runs took 12.4 to 14.2. Attempts: a 2 ps step and a 1.25 ps
  step (both moved figures past the 2 % rule), KLU (23 % less), and the 32-bit preamble from the mean (16 % less).
  Timed again: four or eight 2.5 ns lane transients side by side each took 81 to 90 CPU-seconds against 102 for
  one alone, and device evaluation in the BSIM-CMG model takes about 80 % of a running lane's time (`perf`). What
  had doubled the lane was numpy's OpenBLAS spinning on every core (see Model): with one thread a process the lane
  took 6.6 to 7.7 CPU-minutes a corner in CI and meets its budget. The wireload lane took 11.8 and 12.1 at ff_cold
  and ff_hot, where it ran beside the offset and block benches, so the row stays in the pending list.

## Demultiplexer

- **Hold at the first tree level of path O was 13.8 ps at ss_hot against 15 ps.** Setup at the first level of path E
  was 19.5 ps at ss_cold. Cause: the retime flip-flop's clock passed four inverters, which loaded CKB and delayed the
  retimed E bit, and the dividers' outputs rose slower than they fell. Fix: two inverters in the flip-flop's clock,
  and four-fin evaluate and pull-up devices in the divider, so that q rises as fast as it falls. The `demux` bench then
  shows at least 28 ps of setup and 36 ps of hold at ss_cold and ss_hot.
- **With doubled wire loads the bench stopped on wrong decisions of its 1 mV slicer at ff_hot.** It made six
  wrong decisions, and two after the slicer's redesign, so it gave no timing figure. Cause: the bench starts from
  zero with no operating point, and the slicers' trim ladders charged their 20 fF trim gates over nanoseconds, up to
  6 mV apart, which moved the untrimmed threshold by more than 1 mV for the whole run. Starting only the trim gates
  at their operating point was not enough (31 wrong decisions), because the ladder nodes charging from zero kicked
  them apart again. Fix: the bench slicers run on a steady supply, with their ladders and trim gates started at the
  operating point of one slicer at the corner, which `benches/demux.py` finds before the runs.

## Clock path

- **The clock bench took 21 to 26 CPU minutes a corner.** It ran one transient for each of the 64 codes. Fix: one
  transient that walks the thermometer code line by line, with the same figures at tt (range 119.4 against 119.1 ps)
  in 6 to 9 CPU minutes.

## Limiting amplifier

- **The LA's gain and swing fell out of budget at crossed corners.** With every resistor and capacitor 20 % low at
  ss_cold and ss_hot the gain and the limited swing fell short, and with them 20 % high at ff_hot the swing rose past
  its budget. Cause: the tails were ratio copies of the bias current, so gm x R and the swing I x R followed the
  resistor spread, and the PMOS loads were ratio copies facing NMOS tails. Fix: the input pairs' tails are copies
  of a Widlar current, which goes as absolute temperature over R; the shunt pair's tail is held by a replica loop at
  I x R = 0.35 vdd; the first-drain loads are self-biased from their own drains and an output common-mode loop sets
  the second. The gain is 24.7 to 29.3 dB and the swing 318 to 379 mVppd over the locked corners, and the crossed
  cases are kept as rows.

## Slicer

- **The trim range missed its row at three crossed corners.** It fell 5.8 mV short at ss_cold and 3.6 mV at ss_hot
  with every resistor and capacitor 20 % low, and 0.6 mV short at ff_hot at 0.665 V. Cause: the ladders give vdd x
  code / 128, so the range shrinks with the supply, and the trim gates are held by 20 fF x cfac against kickback
  while the inputs are driven through 300 ohm x rfac, so low passives cost another 3 %. The locked slow corners kept
  only 0.5 and 1.9 mV of margin. Fix: the ladder-to-gate gain raised from 0.314 to 0.340; the margin is now 17.2 mV
  at ss_cold and 18.6 mV at ss_hot, and the crossed cases are kept as rows.
- **The offset bench read thresholds 4 mV off at a 4 ps step.** It also showed a memory of the last decision of up
  to 5 mV that 1 ps does not. Fix: a 2 ps step; against 1 ps the worst offset after trim reads at most 1 mV low.
- **Every operating point of the 32 mismatched slicers took about 1550 gmin steps.** The transistor model's thermal
  nodes float with self-heating off. Fix: a 1 Gohm shunt on every node, about 290 steps.
- **The offset bench's operating point failed at the clock's start.** With complementary clocks one set of slicers
  was always evaluating at time zero. Fix: every clock holds low until 50 ps.
- **The first decision after an operating point can be wrong.** It came out a one a few mV below the threshold,
  and at ss_cold sent seed 17 to the fallback ramps. Fix: each run's first cycle settles and is not read, as the
  logic's window settles before it counts.
- **With every wire load doubled the slicer missed its resolution.** It took 54.2 ps at ss_hot and 41.3 ps at
  ss_cold to resolve 1 mV after the opposite decision, against 45 ps (`make wireload`), and the retime flop's setup
  margin fell to 8.8 and 13.5 ps against 15 ps. Cause: the one-fin output equaliser left the last decision's residue
  on setb and resetb at the next clock edge, which took back most of the 1 mV at ss_hot (2 mV resolved there in
  37 ps), and the 8-fin latch pair's own capacitance left the wire load a large share of its nodes. Fix: a 3-fin
  output equaliser, 12-fin latch NMOS, 4-fin latch PMOS and 16-fin input and trim pairs. With doubled loads the
  slicer bench then gives 37.4 ps at ss_hot and 37.6 ps at ss_cold, and 33.0 and 33.8 ps at one times the load.
  Single changes tried on the way, each from the 3-fin equaliser at ss_hot with doubled loads (41.2 ps): 16-fin
  latch NMOS 39.0 ps, 4-fin inverters after the latch 38.6 ps, 64-fin tail 38.4 ps, 6-fin output drivers 39.2 ps,
  a 4-fin input equaliser left q unresolved. The input pairs add 0.21 fF a side (0.83 fF while evaluating at
  ss_hot), which leaves the LA's gain and swing rows where they were.

## Offset cancellation

- **The first offset DAC had too little reach.** A first cut of +-76 mV at the LA's input missed the chain's need
  by 0.3 mV at tt. Fix: a reach of about +-105 to 130 mV over the corners.
- **A complementary trim-style ladder would not simulate.** Eight inverters on the code lines made every code step
  of a DC sweep take about 400 iterations of gmin stepping. Fix: a single-sided ladder with one sign inverter.
- **The sign bit on the reference gate made the common mode jump at the sign change.** Fix: the single-sided
  ladder, which has no jump.
- **Without hold capacitors the offset DAC cost 2.4 dB of CTLE peaking.** Its gates looked like 3.5 fF at 8 GHz
  on the LA's input. Fix: 50 fF on each gate, which settles in about 10 ns.
- **One chain-offset deck holding all 32 seeds took over 6 minutes.** One chain's gmin stepping stalled every
  chain. Fix: one deck per seed.
- **The LA's first stage found a dead operating point for one mismatch draw at ff_cold.** Seed 6 draws about +22 mV
  on the 8-fin mirror that sets the PMOS loads; the NMOS tails then carry more than the loads and the first-stage
  drains collapse, also from a power-up transient. Fix: the LA stage's first-drain loads take their gate from
  their own drains (see Limiting amplifier), so no ratio copy faces the tails.

## Logic

- **A zero-error lock would fail at the eye's edge.** Each half-ones search stops where the weakest ones start to
  flip, because a PRBS window holds slightly more ones than zeros, which leaves about 0.4 % of errors. Fix: lock
  attempts, the centring after lock and its check pass with at most 1 error in 64 bits a slicer; from step 3 on,
  windows must be error-free.
- **The planned searches came to over 100 us.** Seven steps at 16 codes, with the code-0 delay rule and the
  centring after lock, took 101 to 106 us. Fix: each side of the CTLE search reaches 128 codes in at most 6 steps of
  2, and the code-0 rule runs in step 7 only; the worst case is 97.1 us.
- **A test stand-in never saw the delay-centring and scan starts.** They were combinational on window-done and an
  input, so a test sampling mid-cycle missed them. Fix: both start from their own states, a cycle later.
- **Training time read 50 001 cycles at the limit.** The counter was compared at the limit, one cycle late. Fix:
  compared at the limit less one.
- **Icarus ran the logic at 2.7k cycles a second.** Bit loops in functions in the checker and window counter. Fix:
  `$countones` with masks and a constant table of PRBS taps, six times faster.
- **The CTLE search found no eye at ff_hot.** At 200 uApp the model put 1.55 mV rms of noise at the LA's input
  against an eye 11.8 mV tall, so no code held a window free of errors over more than 2 offset codes, under the 4
  that count as an eye, and training ended in status 7 in step 5. Cause: every window from step 3 on had to be
  error-free, which reads the eye at an error ratio near 1e-4. Fix: a window counts as open with at most 8 errors a
  slicer in 128 words (4 in 64), the 4e-3 contour; the same parameters then train in 38.1 us.
- **A step's time-out could not be seen on a working lane.** A working lane never stalls a window. Fix: the
  TIMEOUT register shortens one step's time-out by a shift, which the logic bench uses for every step.
- **Light lost during training read as a failing search.** With the light gone in step 1b, training ended in "no
  open eye" in step 2, and in step 5 in "no open eye". The coarse trim search centres each slicer on the dark level
  (trims 83 and 82 at tt on the model), where the slicer's own noise reads as half ones, so a ones window at the
  searched codes cannot see the dark. Fix: the window before each rail or no-eye verdict runs with both trims at 0,
  and step 1b also judges its first probe by its ones.
- **A free-running ones monitor could not judge training's verdicts.** For the same reason, a monitor window at the
  searched trims read half ones in the dark. Fix: the monitor drives only `SIGNAL` and the sticky loss-of-signal
  bit; training's verdicts take their own window at trims 0.
- **The scan's result store made routing take about 93 CPU-minutes.** In the OpenROAD flow on ASAP7, global
  routing took 14 and detailed routing 79 CPU-minutes, against about 20 for the whole flow. Cause: 64 entries of
  56 bits (3,584 flip-flops) written through a decoder by delay code and read through a 56-bit 64:1 multiplexer
  selected by `SCAN_INDEX`. Fix: a ring of 64 entries that the scan fills in delay code order and each read of
  `SCAN_ERRORS` rotates by one, with no decoder or read multiplexer, and `SCAN_INDEX` is read only. Yosys's generic
  synthesis of `rx_logic` (`synth`, no cell library) falls from 20,383 to 13,468 cells, with 4,963 flip-flops in
  place of 5,019.
- **Step 3 called a wide eye a rail.** With a detector that loses about half as much at 8 GHz, training at tt on the
  model ended in "mean DAC at a rail" in step 3 at CTLE code 8: the coarse steps left the mean DAC near the eye's
  upper edge, and every probe down to the end of the 128-code reach was error-free. Cause: an edge search that found
  no edge counted as a rail wherever its reach ended. Fix: the mean DAC's search is a rail only where it runs to
  code 0 or 511; short of that the mean DAC goes midway between the edge found and the last error-free code.
- **The CTLE search ranked codes at the 4e-3 contour.** The noise at the LA's input differs between codes, so the
  widest code there leaned to noisy high-peaking codes. Fix: error-free edges, one or two probes inward of the 4e-3
  edges, at the 2 widest codes, and the opening extrapolated to Q 7.03 from the two contours ranks them. Three
  finalists would take the worst case to 90.39 us, past the 90 us budget, so the search keeps 2.

## Model

- **A failed training read as a bench error.** The model bench exited non-zero when training ended in a failing
  status, so the sign-off reported that the bench could not run, not that the design missed its training time.
  Fix: every simulation has run by then, so the bench prints the status and step and ends normally with no
  training time, and the row fails as missed.
- **The TIA noise deck took 40 s at some corners.** After the photocurrent moved, the noise analysis's own operating
  point failed from its first Newton iteration on SPARSE and gave up only after about 40 s of stepping. Fix: the
  noise analysis starts from gmin stepping (noopiter); the noise is the same to six digits at every corner and the
  deck takes about 1.3 s.
- **Small fits spun on every core.** numpy's OpenBLAS spreads each linear solve over all 8 cores: thirty 600 by 600
  least-squares solves took 98 CPU-seconds on 8 threads against 3.8 on one. Fix: the Makefile runs every process on
  one BLAS and OpenMP thread.

- **Vector fitting gave 14 to 20 % errors on known functions.** The residues were solved without column scaling.
  Fix: scaled columns; known functions are now recovered to 1e-13.
- **The model's eye was 25 % above the transistors'.** The LA's second stage overshoots and rings in limiting, which
  its small-signal response misses. Fix: its limiting dynamics are identified from a transient of the data path.
- **The linearised statistical eye was 1.7 decades too pessimistic.** The LA squares up its own ISI. Fix: decide
  at the LA's input, one LA group delay earlier.
- **Clock start-up misplaced the word boundary.** Start-up is a count of lost bench clock periods (2 at tt, 3 at
  ss_hot), not a time. Fix: modelled as that count.
- **The model's agreement could not see the CTLE.** It was judged at the slicer inputs, after the limiter. At tt,
  on the lane's trained code 6, the model's slicer eye read 6.9 % above the transistors', 4.5 % with CTLE code 3 in
  its place and 4.2 % with every CTLE gain 1.25 times too high, so both faults passed and looked better. The model's
  eye also started from the zero level while the lane holds the mean, which alone moved its slicer eye from 3.1 %
  to 6.9 % above the transistors'. Fix: the model's eyes that are compared with the lane hold the mean before the
  data, and the row `model_agreement_la_input` compares the eye at the LA's input, where the model reads +0.3 %
  and the two faults -41.3 % and +25.4 %.
- **The streaming model from the mean moved the trained codes (tried, undone).** With the mean before the data in
  every use of the model, training at tt kept CTLE code 8 in place of 6 (the CTLE search's widest openings differ
  by one offset code between them), and the logic bench's margin scan case then missed at delay code 63, where the
  model's noisy window held one error and the scan none. Fix: the streaming model that training and the logic
  cases drive keeps the zero level, as before, and only the noiseless eyes start from the mean.
- **The LA's DC sweep aborted from -0.2 V.** A jump from the balanced point. Fix: sweep outward from zero each way.
- **The logic bench's scan check read the model's start-up tail.** The check counted a fresh model's errors at the
  scan's edges from its eighth word on, but the model's slowest fitted poles leave a tail of about 2 us after the
  data starts: at tt the first 8 windows held twice the errors of the next 56, and the check read 75 errors in
  16384 bits at an edge where the settled model gives about 20. Fix: the check's models run 16 windows before
  they count, as the model inside the loop has long done by the time the scan runs.
- **A cancelled training task would not stop.** The logic bench cancelled a training that waited on the first of
  busy falling or a time-out, and cocotb 2.1 reported that the task continued running. Fix: the training waits by
  counting clk500 cycles to its limit.
- **The model's noise hid the lane's missing error-rate margin.** The model took the TIA pair's input noise alone,
  to 12 GHz (1.55 mV rms at the LA's input at ff_hot, code 8), while a `.noise` of the whole front end gives 2.42 mV
  to 12 GHz and 3.60 mV over the whole sweep to 56 GHz, where the chain's transimpedance has fallen 42 to 53 dB
  below its peak. Fix: the model takes each stage's noise at the LA's input from a `.noise` of the corner's front
  end at CTLE codes 0, 5, 10 and 15 (about 4 CPU-seconds a fit), interpolated between them. With it, in the model
  bench on the schematic's blocks (`signoff sim` at tt and ff_hot, 2026-12-22), the estimate at 200 uApp at the
  trained codes is 1e-3.2 at tt (3.79 mV at code 6), and training at ff_hot ends in "lock lost" in step 3. In the
  logic bench at tt the margin scan's case fails, as the scan and the model's own 2048-bit windows read 0 to 4
  errors at almost every delay code inside the eye. Next: the front end's margin.

## Sign-off time

- **CI passes its 200 CPU-minutes.** With the wireload lane, the slicer offset bench and the two fault reruns, the
  last CI took 228.8 CPU-minutes: wireload 43.2, offset 37.4, lane 36.5 and the model fault's reruns 9.0 among them.
  Attempts: one BLAS and OpenMP thread a process, which took the lane from 67.8 to 36.5 CPU-minutes; the TIA noise
  deck's operating point from gmin stepping; fewer benches at once, dropped because lane transients side by side
  cost no more CPU time than one alone (see Lane). The offset bench's own
  attempts: a 4 ps step (thresholds off by up to 4 mV), smooth clocks and inputs with no breakpoints (68 to 38 time
  points a cycle), a 1 Gohm shunt on every node (gmin stepping from about 1550 to 290 iterations) and one clock
  phase for all 32 slicers (15 % less); each of its eight probes needs an operating point of its own, because the
  trim DAC's hold node settles over about 7 ns, and the bench took 7.0 to 7.9 CPU-minutes a corner in CI. It stays
  in the pending list with CI's figure. Later attempts, each with every figure kept: a 2 ps step in the delay-step
  bench, source stepping in the offset bench, fewer iterations in the chain-offset bench and a 1 ps step in the LA
  bench (below); the model's decks and its stepping of real poles (below); and in the flow, pin access found once
  and the scan's result store rebuilt as a ring (Logic flow). CI of commit 9e73031 took 229.1 CPU-minutes with the
  flow and four faults: the benches it had before took about 72 fewer, but the flow took 68.0.
- **The delay-step bench counted slips at a 1 ps step.** Its row is a count, and the 1 ps step cost 2.3 to 3.2
  CPU-minutes a corner. Fix: a 2 ps step. In `signoff sim` runs of the schematic at all five corners it gave the same
  counts, no slip walking or jumping, moved the half-period figures by at most 0.11 ps and took about half the CPU
  time.
- **A 2 ps step in the clock bench moved the least delay step past 2 % of its row.** The least step moved by
  0.0006 ps at tt but by 0.009, 0.003, 0.097 and 0.018 ps at ss_cold, ss_hot, ff_cold and ff_hot, where 2 % of the
  row's 0.1 ps allows 0.002 ps, so the bench keeps 1 ps. Cause: the transistor model's evaluation takes 94 % of such
  a run (159 of 169 s in the delay-step bench), so only fewer time points or devices cut it, and KLU in place of
  Sparse saved nothing.
- **The offset bench's operating points took 150 to 370 iterations of gmin stepping.** Fix: source stepping first,
  about 80 iterations, and the run again with gmin stepping wherever source stepping fails, since ngspice then goes
  on to a transient start. A plain operating point of one probe deck at ss_cold found none by source stepping. Every
  seed's offsets and trim code stayed the same at all five corners, and the bench took 9 to 22 % less CPU time, 15 %
  over the five. Nodesets from the last probe's operating point did not help, because the first iteration still
  meets a singular matrix at the floating tail and gmin stepping starts over. A gmin factor of 100 or 1000, or five
  steps of true gmin stepping, each failed or took more iterations at tt or at ss_cold.
- **The LA bench's pattern ran at a 0.5 ps step.** Fix: 1 ps, which moved the swing by at most 0.02 mVppd at ss_cold,
  ss_hot and ff_hot with both sets of passives, for about 45 % less CPU time.
- **Cuts that move a row whose limit is zero were left out.** The headroom, chain-offset and slicer trim-range rows
  then allow no change at all. Source stepping in the headroom bench moved its least margin from 53.3741 to
  53.3666 mV at tt, within the solver's tolerance, for 9 % less time. In the chain-offset bench 51 sweep points at
  tt failed and restarted from gmin stepping, at about 450 iterations each and about 40 % of its iterations, mostly
  where the offset code's lower bits jump and where the sign bit's inverter trips. Smoother code lines would move
  the coverage margin by the solver's tolerance, so the program is unchanged. Fewer ramp points, 10 or 5 in place of
  20, cost more failures than they saved. A failing point now gives up after 100 iterations in place of 500, which
  kept the coverage margin and every other figure but one the same at all five corners, that one moving in its
  sixth digit, for 5 % less CPU time. The slicer bench's trials take 54 iterations of gmin stepping for their
  operating points and would take 62 of source stepping.
- **The model's block decks paid for Newton tries that always fail.** Each of the front-end deck's 27 operating
  points failed Newton's first try at every corner before gmin stepping found it, and a mean DAC sweep point where a
  high code bit flips often spent its 500 iterations before falling back to gmin stepping (8 to 25 of 512 points
  over the corners). Fix: the front-end deck starts each operating point with gmin stepping, which gives the same
  data to the bit at every corner and 2 to 8 % fewer Newton iterations, and the mean DAC is swept in 16 runs of 32
  codes, each from gmin stepping, with currents within 1e-4 uA and 22 % fewer iterations over the five corners
  (108,319 against 84,942; 5 % more at ff_hot, 32 % fewer at tt).
- **Nodesets for the front end helped at tt and ff only (tried, undone).** A first deck balanced the chain and
  wrote its node voltages with `wrnodev`, and the small-signal deck started every operating point from them as
  nodesets, leaving out the CTLE's inverted code lines, which a code flips. At tt the two decks took 4,450 Newton
  iterations against 8,989, with data within 1e-7 of the old ones, but at ss_cold and ss_hot Newton failed from
  the balanced point itself, even after a small code change, and fell back to gmin stepping, which the nodesets
  slowed (12,551 iterations against 9,721 at ss_cold). A longer first try, node damping, a shunt on every equation
  and `copynodesets` did not help, and a short transient start ends on a point that has not converged, so the deck
  cannot cheaply find out which corners the nodesets would serve. Source stepping in place of gmin stepping failed
  at tt. The nodesets also moved the autozero switch's leak by 0.66 % at ff_hot, which the solver reads at its
  tolerance.
- **The lane model stepped real poles in complex arithmetic.** Training asks the model for two words 22,500 times,
  and 12 of the chain's 22 states are real poles. Fix: real poles are stepped in real arithmetic, numba leaves out
  its zero-division checks, and the sampling instants and thresholds are kept until a code changes. The words are
  the same to the bit, and a call takes about 40 % less time (about 500 against 290 us side by side at tt). The
  rational fit no longer solves its chosen delay a second time.
- **Shorter block decks that failed.** A clock deck of 5 periods in place of 6 would read code 63's first edge at
  ss_hot, 2.5 ps early. Fewer iterations a mean DAC point (100 in place of 500) saved 27 % at tt, but the sweep
  needed 500 at ss_hot before. A 1 Gohm shunt in the mean DAC deck moved its currents by 0.04 uA and was no faster.
  Lower numba optimisation levels did not shorten its compile. Left as they are: the slicer decks' 1 ps step (the
  offset bench found thresholds 1 mV off at 2 ps), the data path's 40 bits, numba's compile of about 3 CPU-seconds
  in each process of a bench (a compile cache would be shared between benches), and the lane's transient, which
  stops about 50 ps after the register takes the payload's last word. On this machine, beside other work, one
  deck's CPU time varied by up to a third from run to run, so these notes count Newton iterations.

## Logic flow

- **The PRBS checker's error counters missed clk500 by 156 ps at the slow corner.** Synthesis mapped each
  saturating count onto the platform's full and half adders, which ripple, and after clock tree synthesis the path
  took about 2 ns at SS with the 5 % derate. Fix: the flow leaves adders to abc (`ADDER_MAP_FILE` empty); the worst
  clk500 path then had 224 ps of slack after routing.
- **Detailed routing found its pin access again.** Global and detailed routing each spent about 13 CPU-minutes on
  pin access of the same netlist. Fix: no repair after global routing and `-no_pin_access` for the detailed router,
  which reads the access points that global routing stored; routing still ends with no violation.
- **The flow took about 107 CPU-minutes on a netlist of 33,300 cells** (pin access 14, detailed routing 79).
  Neither two threads in place of one nor a lower placement density (0.48 in place of 0.60) cut the CPU time. The
  scan sequencer's result store, rebuilt as a ring without a read multiplexer, took the block to 24,900 cells and
  the flow to 67.5 CPU-minutes. Not yet inside CI's budget. A die at 30 % utilisation in place of 40 %, with a
  placement density of 0.40, left detailed routing's first pass at the same 21 CPU-minutes (5,004 violations
  after it against 5,586) and global routing at 6.8 in place of 8.0, so the configuration stays as it is. The
  scan's ring holds 3,732 of the block's 4,963 registers; a scan that waits for each entry to be read would take
  most of them out, and is not tried yet.
- **The platform's DRC deck did not finish on this block.** On the netlist of 33,300 cells it spent 25 of its first
  33 CPU-minutes in one rule (GATE.ACTIVE.S.4). On the routed block of 24,932 cells it passed that rule, reached
  ACTIVE.W.2 after about 7 CPU-minutes and stayed in that rule's `not_interacting` step until the kernel's
  out-of-memory killer stopped it at 15.8 GB and 36.8 CPU-minutes, with a flow run and the run below taking about
  14 GB of the machine's 23 beside it. The same deck with KLayout's hierarchical mode and two threads added ahead of
  its rules reached the same step after about 9 CPU-minutes and had grown to 6 GB there, 7 CPU-minutes later, when
  it was stopped; in tiles of 10 µm on four threads it reached the same step and had grown to 5.9 GB after 18
  CPU-minutes in all, when it was stopped. It also flags 41 errors in the stock cells, grid vias and abutments on
  the platform's own gcd example. The flow bench does not run it, so the `flow_drc` row has no figure
  and stays in the pending list with the router's own count of 0.
