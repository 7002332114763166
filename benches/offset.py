#!/usr/bin/env python3
"""Kauri slicer offset bench.

after_trim_mv is the worst input-referred offset, in magnitude, of the slicers of seeds 1 to 32 at the trim codes
that the logic's coarse trim search (step 1b of training) finds for them at zero differential input; before_trim_mv
is the same at trim code 0. Each seed draws every threshold of one slicer cell, trim ladders included, with sigma
25 mV / sqrt(nfin), from numpy's generator seeded with the seed number, so a seed is the same slicer at every corner.

Each instance is one slicer, and the 32 of them share one deck: odd seeds sit as slicer E, loaded by the retime
flip-flop, and even seeds as slicer O, loaded by the first 1:2 cell of tree O, so the worst over the seeds covers
both places. Every slicer samples on CK's rising edges, as a slicer's place shows only in its load, each clocked
against its slicer's clock as in the lane; so the transient resolves one decision edge a period instead of two.
Each slicer takes its clock through its own 100 ohm, and its input about the LA's output common mode through the
LA's output resistance, both taken from the LA's operating point at the corner.

An offset is the input difference at which a slow ramp upwards, one value a clock cycle, first turns the slicer's
decisions from zero to one: a coarse ramp brackets it and a fine ramp across the bracket takes it. Each search
probe starts from an operating point at the probe's codes, since the trim ladders settle over nanoseconds, and
passes when the slicer's decisions over its counted cycles at zero input hold no more ones than zeros, as the
logic's window does. The first probe, at trim code 0, runs ahead of the coarse ramp in the same run.
"""
import argparse
import os
import re
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for path in (ROOT, HERE):
    if path not in sys.path:
        sys.path.insert(0, path)

from chainoffset import ChainError, run_ngspice, subcircuits, uniquify  # noqa: E402
from model.measure import (MeasurementError, decisions_at, instance, log_figures, ramp_flip,  # noqa: E402
                           read_columns, unused_bias_outputs)
from model.stimulus import UI  # noqa: E402

SEEDS = list(range(1, 33))
TRIM_BITS = 8

# Clock: 8 GHz, CK first crossing vdd/2 upwards at FIRST_EDGE, with the slope of a 15 ps edge there. The clocks and
# the inputs are smooth functions of time, since every breakpoint of a pulse or PWL source costs the transient a few
# short steps: with them a cycle took 68 time points at a 4 ps step, without them 38. Every moment that the bench
# reads lies on the grid of the transient's print step, onto which the waves are interpolated.
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
CLOCK_OHMS = 100
FIRST_EDGE = 100e-12
GRID = 12.5e-12
DEMUX_CLOCK_DELAY = 30e-12

# Each slicer's input moves to its next value in a smooth step midway between its clock edges, 10 % to 90 % in a
# tenth of a period
COUNT_SHARPNESS = 20

# Every clock holds low until CLOCK_START, so that the operating point finds each slicer precharged; CKB and the
# 4 GHz clock, high at that moment, then start with an edge like the others.
CLOCK_START = 50e-12

# Decisions are read 100 ps after the slicer's clock edge
READ_DELAY = 100e-12

# Largest time step; the --step option reruns the bench at another one for comparison. The slicer's threshold needs a
# fine step through its integration and early regeneration: against 1 ps at tt, 4 ps moved single thresholds by up
# to 4 mV and showed a memory of the last decision that 1 ps does not. Each corner's ramp after trim, rerun at 1 ps,
# moved up to 9 of the 32 thresholds by one 1 mV step either way, and the worst by one step at tt and ff_hot (2.5 and
# 3.5 mV at 1 ps against 1.5 and 2.5 mV) and not at the other corners; 0.5 ps at tt gave the worst of 1 ps. 1 ps
# takes 1.6 times the CPU time of 2 ps.
MAX_STEP = 2e-12

# The CTLE's loop holds its output, the LA's input, at 0.6 of vdd
LA_INPUT_COMMON = 0.6

# Ramps: a coarse ramp over the trim's likely range brackets each threshold, and a fine ramp from one step below the
# bracket to one step above it takes it. After trim the fine ramp first spans +-AFTER_WINDOW, where the search leaves
# the offset. The ramps rise only: at tt, ramps down after ones gave every threshold within one 1 mV step of the
# ramps up, before trim and after it.
COARSE_RAMP = np.linspace(-64e-3, 64e-3, 9)
BEFORE_STEP = 4e-3
AFTER_STEP = 1e-3
AFTER_WINDOW = 4e-3

# Every run's first cycle settles from the operating point and is not read, as the logic's window settles before it
# counts: the first decision after the operating point can be a one at a few mV below the threshold. At tt one
# settling cycle and two gave the same verdict in every probe. A probe passes with at most half ones among its
# counted cycles, as the logic's ones search does.
SETTLE_CYCLES = 1
PROBE_CYCLES = 4

# Operating point: source stepping finds it in about 80 iterations where gmin stepping takes 150 to 370, but where it
# fails ngspice goes on to a transient start, so such a run is repeated with gmin stepping
SOURCE_STEPPING = " gminsteps=0"
GMIN_STEPPING = ""
SOURCE_STEPPING_FAILED = r"source stepping failed"

# The search of offset_cal for a trim: both ends, the midpoint and the resolution of a ones search
TRIM_PASS_START = -128
TRIM_FAIL_START = 128
TRIM_RESOLUTION = 1


class OffsetError(Exception):
    """A run that cannot give a figure."""


FAILURES = (OffsetError, ChainError, MeasurementError)


# Trim search, as offset_cal's OpCoarseTrim

def midpoint(a, b):
    """rx_pkg's midpoint: a plus half the gap, shifted arithmetically."""
    return a + ((b - a) >> 1)


def searching(a, b, resolution=TRIM_RESOLUTION):
    """Whether two ends of a search lie further apart than its resolution."""
    return abs(a - b) > resolution


def to_signed(point):
    """A search point as a trim code, held at the ends of the code."""
    return min(max(point, -128), 127)


def probe_passes(decisions):
    """A probe passes when its decisions hold no more than half ones."""
    decisions = np.asarray(decisions)
    if decisions.size == 0 or np.any((decisions != 0) & (decisions != 1)):
        raise OffsetError(f"a probe needs decisions of 0 and 1, not {decisions.tolist()}")
    return int(decisions.sum()) <= decisions.size // 2


class TrimSearch:
    """One slicer's binary search for half ones over the trim code, ending at the fail end."""

    def __init__(self):
        self.pass_end = TRIM_PASS_START
        self.fail_end = TRIM_FAIL_START
        self.pass_moved = False
        self.fail_moved = False
        self.probes = []

    @property
    def active(self):
        return searching(self.pass_end, self.fail_end)

    def probe(self):
        return to_signed(midpoint(self.pass_end, self.fail_end))

    def record(self, passed):
        """Move one end to the probe."""
        point = midpoint(self.pass_end, self.fail_end)
        self.probes.append((to_signed(point), bool(passed)))
        if passed:
            self.pass_end = point
            self.pass_moved = True
        else:
            self.fail_end = point
            self.fail_moved = True

    @property
    def code(self):
        return to_signed(self.fail_end)

    @property
    def rail(self):
        return not (self.pass_moved and self.fail_moved)


def trim_search(labels, probe_decisions):
    """Search every slicer's trim at once, as both lanes of offset_cal step together, and return each search.

    probe_decisions(step, codes) gives each searching slicer's decisions at its code."""
    searches = {label: TrimSearch() for label in labels}
    step = 0
    while any(search.active for search in searches.values()):
        step += 1
        active = [label for label in labels if searches[label].active]
        codes = {label: searches[label].probe() for label in active}
        decisions = probe_decisions(step, codes)
        for label in active:
            if label not in decisions:
                raise OffsetError(f"probe {step} gave no decisions for slicer {label}")
            searches[label].record(probe_passes(decisions[label]))
    return searches


# Measurements

def flip_point(inputs, decisions, first=0):
    """The midpoint and the bracket of the inputs about the first change of a ramp's decisions away from first."""
    bracket = ramp_flip(np.asarray(inputs, dtype=float), np.asarray(decisions), first)
    if bracket is None:
        raise OffsetError(f"the decisions {np.asarray(decisions).tolist()} do not turn from {first} to {1 - first} "
                          f"over {1e3 * float(np.min(inputs)):.4g} to {1e3 * float(np.max(inputs)):.4g} mV")
    return 0.5 * (bracket[0] + bracket[1]), bracket


def rising_ramp(low, high, step):
    """A ramp up from low to high in whole steps, one value a cycle."""
    count = int(round((high - low) / step))
    if count < 2 or abs(low + count * step - high) > 1e-3 * step:
        raise OffsetError(f"a ramp from {low:g} to {high:g} V needs whole steps of {step:g} V")
    return low + step * np.arange(count + 1)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError(f"no worst of {values.tolist()}")
    return float(values[np.argmax(np.abs(values))])


# Netlist

def place(seed):
    """Slicer E for an odd seed, slicer O for an even one."""
    return "e" if seed % 2 else "o"


def slicer_copies(seeds, leaves):
    """A copy of the slicer for each seed with its own thresholds, and the copies' names."""
    written = []
    names = {}
    for seed in seeds:
        names[seed] = uniquify("slicer", f"s{seed}", leaves, {}, np.random.default_rng(seed), written)
    return "\n\n".join(written), names


def trim_nets(code):
    """Trim pins, most significant first, at vdd or ground for a two's complement code."""
    if not -128 <= code <= 127:
        raise OffsetError(f"trim code {code} lies outside -128 to 127")
    word = code % (1 << TRIM_BITS)
    return ["vdd" if (word >> bit) & 1 else "0" for bit in reversed(range(TRIM_BITS))]


def edges(cycles):
    """The moments at which CK crosses vdd/2 on its rising edges."""
    return FIRST_EDGE + CLOCK_PERIOD * np.arange(cycles)


def input_line(seed, values):
    """One slicer's input difference: its values in turn, one a cycle, read from a table at the cycle count of CK,
    which stands still about each of its edges."""
    table = [(-1e6, values[0])] + list(enumerate(values)) + [(1e6, values[-1])]
    pairs = [f"{x:g}, {y:.6e}" for x, y in table]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"Binput{seed} input{seed} 0 v=pwl(v(cycle),\n+ " + ",\n+ ".join(rows) + ")"


def slicer_lines(seed, name, code, values):
    """One seed's slicer with its input, clock and next stage, as in the lane."""
    n = str(seed)
    lines = [
        f"* seed {seed}, slicer {place(seed).upper()}",
        input_line(seed, values),
        f"Esourcep{n} sourcep{n} common input{n} 0 0.5",
        f"Esourcen{n} sourcen{n} common input{n} 0 -0.5",
        f"Rsourcep{n} sourcep{n} inp{n} {{rsource}}",
        f"Rsourcen{n} sourcen{n} inn{n} {{rsource}}",
        f"Rclock{n} cksource clock{n} {{{CLOCK_OHMS}*rfac}}",
        f"Xslicer{n} inp{n} inn{n} clock{n} q{n} qb{n} {' '.join(trim_nets(code))} vdd 0 {name}",
    ]
    if place(seed) == "e":
        lines += [f"Rretimeclock{n} ckbsource retimeclock{n} {{{CLOCK_OHMS}*rfac}}",
                  f"Xretime{n} q{n} retimeclock{n} retimed{n} vdd 0 tspc_dff"]
        loads = ["retimeclock", "retimed"]
    else:
        lines += [f"Rdemuxclock{n} clk4source demuxclock{n} {{{CLOCK_OHMS}*rfac}}",
                  f"Xlevel1{n} q{n} demuxclock{n} split0{n} split1{n} vdd 0 tspc_demux2"]
        loads = ["demuxclock", "split0", "split1"]
    lines += [f"Cw_{net}{n} {net}{n} 0 {{cw}}" for net in ["inp", "inn", "clock", "q", "qb"] + loads]
    lines.append(f".ic v(q{n})=0 v(qb{n})={{vdd}}")
    return lines


def clock_wave(rise, period):
    """The argument of a clock's tanh: a sine through zero rising at each rising edge, scaled so that the clock's
    slope at vdd/2 is that of a linear edge of CLOCK_EDGE."""
    scale = period / (np.pi * CLOCK_EDGE)
    return f"{scale:.6g}*sin({2 * np.pi / period:.8e}*(time-{rise:.6e}))"


def cycle_count(rise):
    """Whole cycles since a clock's first rising edge, moving on by one in a smooth step midway between edges and
    standing still, to a part in 1e8, for a quarter period about each edge."""
    phase = f"((time-{rise:.6e})/{CLOCK_PERIOD:.6e})"
    return f"floor({phase})+0.5*(1+tanh({COUNT_SHARPNESS:g}*({phase}-floor({phase})-0.5)))"


def read_moments(cycles):
    """The moments at which each input and each decision are read."""
    return edges(cycles), edges(cycles) + READ_DELAY


def cycles_deck(title, header, cells, copies, names, codes, inputs, la, output, step, stepping=SOURCE_STEPPING):
    """Every seed's slicer at its trim code, each with its own input value a cycle, with the given stepping for the
    operating point."""
    seeds = sorted(codes)
    cycles = {len(inputs[seed]) for seed in seeds}
    if len(cycles) != 1:
        raise OffsetError("every slicer of a run must take the same number of cycles")
    count = cycles.pop()
    stop = read_moments(count)[1][-1] + GRID
    half = CLOCK_PERIOD / 2
    start = f"0.5*(1+tanh((time-{CLOCK_START:.6e})/{CLOCK_EDGE / 2:.6e}))"
    lines = [
        title,
        f".include {header}",
        ".param cw={0.15f*cfac}",
        f".param rsource={la['source_ohms']:.6g}",
        f".include {cells}",
        copies,
        "",
        "* The devices' thermal nodes float with self-heating off; 1 Gohm on every node draws under 1 nA.",
        f".option klu rshunt=1e9{stepping}",
        "Vdd vdd 0 {vdd}",
        f"Vcommon common 0 {la['common']:.6g}",
        "* CK, CKB, and the 4 GHz clock of the first 1:2 cells, which in the lane follows CK, so that it follows the",
        "* falling edge of slicer O's own clock",
        f"Bck cksource 0 v={{vdd}}*{start}*0.5*(1+tanh({clock_wave(FIRST_EDGE, CLOCK_PERIOD)}))",
        f"Bckb ckbsource 0 v={{vdd}}*{start}*0.5*(1-tanh({clock_wave(FIRST_EDGE, CLOCK_PERIOD)}))",
        f"Bclk4 clk4source 0 v={{vdd}}*{start}*0.5*(1+tanh("
        f"{clock_wave(FIRST_EDGE + half + DEMUX_CLOCK_DELAY, 2 * CLOCK_PERIOD)}))",
        "* cycles of CK, counted from its first rising edge",
        f"Bcycle cycle 0 v={cycle_count(FIRST_EDGE)}",
        "",
    ]
    for seed in seeds:
        lines += slicer_lines(seed, names[seed], codes[seed], inputs[seed])
    vectors = [f"v(q{seed})" for seed in seeds] + [f"v(input{seed})" for seed in seeds]
    lines += [
        "",
        f".tran {GRID:.4e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        "linearize " + " ".join(vectors),
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), count


def la_deck(header, cells):
    """The LA at offset code 0 with its inputs at the CTLE's output common mode: its output common mode and its
    differential output resistance."""
    used = ("ibla1", "ibla2", "iboffset")
    lines = [
        "Kauri LA operating point",
        f".include {header}",
        ".param cw={0.15f*cfac}",
        f".include {cells}",
        f".include {os.path.join(ROOT, 'analog/la.sp')}",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",
        instance("bias", cells, "bias", {}),
        *[f"Nload_{net} {net} {net} 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07"
          for net in unused_bias_outputs(cells, used)],
        f"Vinput ctle 0 {{{LA_INPUT_COMMON}*vdd}}",
        "Xla ctle ctle outp outn 0 0 0 0 0 0 0 0 vdd 0 ibla1 ibla2 iboffset la",
        ".control",
        "set num_threads=1",
        "op",
        "let common = (v(outp)+v(outn))/2",
        'echo "la_common = $&common"',
        "tf v(outp, outn) vinput",
        "print all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def la_operating_point(folder, header, cells):
    """The LA's output common mode (V) and the resistance of each output (ohm)."""
    log = run_ngspice(folder, "offset_la", la_deck(header, cells))
    common = log_figures(log, ["la_common"])["la_common"]
    found = re.findall(r"^output_impedance_at_v\(outp,outn\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise OffsetError(f"the LA's log gives {len(found)} output resistances")
    resistance = float(found[0]) / 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 0.3 * vdd < common < 0.9 * vdd or not 10 < resistance < 1e5:
        raise OffsetError(f"the LA sits at {common:.4g} V with {resistance:.4g} ohm a side, not a working output")
    return {"common": common, "source_ohms": resistance}


def run_cycles(folder, name, context, codes, inputs):
    """One run of every slicer over its inputs at its codes, after settling cycles at each one's first input: each
    slicer's input read at its clock edges and its decisions, settling cycles left out."""
    header, cells, copies, names, la, step = context
    output = f"{name}.txt"
    settled = {seed: np.concatenate([np.full(SETTLE_CYCLES, values[0]), values]) for seed, values in inputs.items()}
    path = os.path.join(folder, output)
    start = cpu_seconds()
    for stepping in (SOURCE_STEPPING, GMIN_STEPPING):
        deck, count = cycles_deck(f"Kauri slicer offset, {name}", header, cells, copies, names, codes, settled, la,
                                  output, step, stepping)
        if os.path.exists(path):
            os.remove(path)
        if run_stepping(folder, name, deck, stepping == SOURCE_STEPPING):
            break
        print(f"offset: {name}, source stepping found no operating point, so the run is repeated with gmin stepping",
              file=sys.stderr)
    print(f"offset: {name}, {count} cycles, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    sampled, decided = read_cycles(path, sorted(codes), count, float(os.environ["SIGNOFF_VDD"]))
    return ({seed: values[SETTLE_CYCLES:] for seed, values in sampled.items()},
            {seed: values[SETTLE_CYCLES:] for seed, values in decided.items()})


def source_stepping_failed(text):
    """Whether an ngspice log shows that source stepping found no operating point."""
    return re.search(SOURCE_STEPPING_FAILED, text, re.IGNORECASE) is not None


def run_stepping(folder, name, deck, repeatable):
    """Run a deck, and return False where a repeatable run's source stepping failed, whatever came after it."""
    try:
        log = run_ngspice(folder, name, deck)
    except ChainError:
        with open(os.path.join(folder, f"{name}.log")) as handle:
            if repeatable and source_stepping_failed(handle.read()):
                return False
        raise
    return not (repeatable and source_stepping_failed(log))


def read_cycles(path, seeds, count, vdd):
    """Each seed's input at its clock edges and its decisions, from a wrdata file of its q and its input."""
    time, values = read_columns(path, 2 * len(seeds), rows=3)
    if np.any(np.diff(time) <= 0):
        raise OffsetError(f"the time in {path} does not rise")
    at_edges, at_reads = read_moments(count)
    if time[-1] < at_reads[-1] - 1e-15:
        raise OffsetError(f"{path} stops at {time[-1]:.4g} s, before the last decision at {at_reads[-1]:.4g} s")
    sampled, decided = {}, {}
    for index, seed in enumerate(seeds):
        sampled[seed] = np.interp(at_edges, time, values[:, len(seeds) + index])
        decided[seed] = decisions_at(time, values[:, index], at_reads, vdd)
    return sampled, decided


def coarse_brackets(sampled, decided, codes):
    """Each seed's bracket of the threshold after zeros on the coarse ramp."""
    brackets = {}
    for seed in sorted(codes):
        try:
            brackets[seed] = flip_point(sampled[seed], decided[seed])[1]
        except OffsetError as error:
            raise OffsetError(f"seed {seed} at trim code {codes[seed]}: {error}") from error
    return brackets


def ramp_offsets(folder, name, context, codes, lows, span, step):
    """Each seed's offset from a ramp of its own from lows[seed] over span, and the seeds whose ramp misses it."""
    ramps = {seed: rising_ramp(lows[seed], lows[seed] + span, step) for seed in codes}
    sampled, decided = run_cycles(folder, name, context, codes, ramps)
    found, missing = {}, {}
    for seed in sorted(codes):
        try:
            found[seed] = flip_point(sampled[seed], decided[seed])[0]
        except OffsetError as error:
            missing[seed] = str(error)
    return found, missing


def fine_offsets(folder, name, context, codes, brackets, step):
    """Each seed's offset from a fine ramp one step past each end of its coarse bracket."""
    lows = {seed: brackets[seed][0] - step for seed in codes}
    span = np.diff(COARSE_RAMP)[0] + 2 * step
    found, missing = ramp_offsets(folder, name, context, codes, lows, span, step)
    if missing:
        raise OffsetError("; ".join(f"seed {seed} at trim code {codes[seed]}: {text}"
                                    for seed, text in missing.items()))
    return found


def before_trim(folder, context):
    """Each seed's slicer at trim code 0: the first probe of the search at zero input, a coarse ramp, then a fine
    ramp across the coarse bracket. Returns the offsets and the first probe's decisions."""
    codes = {seed: 0 for seed in SEEDS}
    inputs = {seed: np.concatenate([np.zeros(PROBE_CYCLES), COARSE_RAMP]) for seed in SEEDS}
    sampled, decided = run_cycles(folder, "offset_code0", context, codes, inputs)
    probe = {}
    for seed in SEEDS:
        if np.any(np.abs(sampled[seed][:PROBE_CYCLES]) > 1e-6):
            raise OffsetError(f"seed {seed}'s input in the first probe is not zero")
        probe[seed] = decided[seed][:PROBE_CYCLES]
        sampled[seed], decided[seed] = sampled[seed][PROBE_CYCLES:], decided[seed][PROBE_CYCLES:]
    brackets = coarse_brackets(sampled, decided, codes)
    return fine_offsets(folder, "offset_before", context, codes, brackets, BEFORE_STEP), probe


def after_trim(folder, context, codes):
    """Each seed's slicer at its trim code: a fine ramp about zero, where the search leaves the offset, and for any
    seed whose offset lies outside it a coarse ramp and a fine ramp across its bracket."""
    lows = {seed: -AFTER_WINDOW for seed in SEEDS}
    found, missing = ramp_offsets(folder, "offset_after", context, codes, lows, 2 * AFTER_WINDOW, AFTER_STEP)
    if not missing:
        return found
    for seed, text in missing.items():
        print(f"offset: seed {seed} at trim code {codes[seed]} lies outside the window: {text}", file=sys.stderr)
    sampled, decided = run_cycles(folder, "offset_after_coarse", context, codes, {seed: COARSE_RAMP for seed in SEEDS})
    brackets = coarse_brackets(sampled, decided, codes)
    return fine_offsets(folder, "offset_after_wide", context, codes, brackets, AFTER_STEP)


def search_trims(folder, context, first_probe):
    """The logic's coarse trim search for every seed's slicer at once, one run a probe at zero input after the first,
    whose decisions come from the run at trim code 0."""
    def probe_decisions(step, codes):
        if step == 1:
            if any(code != 0 for code in codes.values()):
                raise OffsetError("the first probe of the search is not at trim code 0")
            return first_probe
        zero = {seed: np.zeros(PROBE_CYCLES) for seed in codes}
        sampled, decided = run_cycles(folder, f"offset_probe{step}", context, codes, zero)
        for seed in codes:
            if np.any(np.abs(sampled[seed]) > 1e-6):
                raise OffsetError(f"seed {seed}'s input in probe {step} is not zero")
        return decided
    return trim_search(SEEDS, probe_decisions)


def cpu_seconds():
    """CPU time of this process and of every ngspice run it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Slicer offset before and after the logic's trim search.")
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="largest time step (ps)")
    arguments = parser.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        sys.exit(f"offset: {missing} is not set; run the bench through signoff")
    for path in (header, cells):
        if not os.path.isfile(path):
            sys.exit(f"offset: missing {path}")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        with open(cells) as handle:
            leaves = subcircuits(handle.read())
        copies, names = slicer_copies(SEEDS, leaves)

        print(f"offset: corner {corner}, the LA's operating point", file=sys.stderr)
        la = la_operating_point(folder, header, cells)
        print(f"offset: LA output at {la['common']:.4f} V, {la['source_ohms']:.0f} ohm a side", file=sys.stderr)
        context = (header, cells, copies, names, la, arguments.step * 1e-12)

        # measure each slicer before trim, and take the search's first probe at trim code 0
        print(f"offset: seeds {SEEDS[0]} to {SEEDS[-1]} at trim code 0", file=sys.stderr)
        before, first_probe = before_trim(folder, context)

        # search each trim as the logic does
        searches = search_trims(folder, context, first_probe)
        codes = {seed: searches[seed].code for seed in SEEDS}

        # measure each slicer at its trim
        print("offset: seeds at their trim codes", file=sys.stderr)
        after = after_trim(folder, context, codes)
    except FAILURES as error:
        sys.exit(f"offset: {error}")

    for seed in SEEDS:
        search = searches[seed]
        print(f"offset: seed {seed} slicer {place(seed).upper()}: {1e3 * before[seed]:+.2f} mV before trim, code "
              f"{search.code}{' at a rail' if search.rail else ''}, {1e3 * after[seed]:+.2f} mV after",
              file=sys.stderr)
    before_offsets = [before[seed] for seed in SEEDS]
    after_offsets = [after[seed] for seed in SEEDS]
    figures = [
        ("after_trim_mv", abs(worst_magnitude(after_offsets)) * 1e3),
        ("before_trim_mv", abs(worst_magnitude(before_offsets)) * 1e3),
        ("after_trim_worst_signed_mv", worst_magnitude(after_offsets) * 1e3),
        ("before_trim_sigma_mv", float(np.std(before_offsets, ddof=1)) * 1e3),
        ("samples", len(SEEDS)),
        ("rails", sum(searches[seed].rail for seed in SEEDS)),
        ("la_common_v", la["common"]),
        ("source_ohms", la["source_ohms"]),
        ("cpu_s", cpu_seconds()),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
