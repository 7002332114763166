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

## Demultiplexer

- **Hold at the first tree level of path O was 13.8 ps at ss_hot against 15 ps.** Setup at the first level of path E
  was 19.5 ps at ss_cold. Cause: the retime flip-flop's clock passed four inverters, which loaded CKB and delayed the
  retimed E bit, and the dividers' outputs rose slower than they fell. Fix: two inverters in the flip-flop's clock,
  and four-fin evaluate and pull-up devices in the divider, so that q rises as fast as it falls. The `demux` bench then
  shows at least 28 ps of setup and 36 ps of hold at ss_cold and ss_hot.

## Clock path

- **The clock bench took 21 to 26 CPU minutes a corner.** It ran one transient for each of the 64 codes. Fix: one
  transient that walks the thermometer code line by line, with the same figures at tt (range 119.4 against 119.1 ps)
  in 6 to 9 CPU minutes.
