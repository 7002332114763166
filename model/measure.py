"""Block measurements for the lane model."""
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, fields

import numpy as np

from model.ngspice_log import ABORT_PATTERNS as NGSPICE_ABORTS, abort_line, lost_operating_point
from model.stimulus import UI, photocurrent_points, prbs7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["analog/ctle.sp", "analog/la.sp"]
DETECTOR = "benches/detector.sp"

CLOCK_PERIOD = 2 * UI
AC_SWEEP = "dec 10 1e4 1e11"
NOISE_SWEEP = "dec 20 1e6 12e9"
CHAIN_NOISE_SWEEP = "dec 20 1e6 60e9"
CHAIN_NOISE_CODES = [0, 5, 10, 15]
# Noise of the chain at the LA's input, grouped by stage: the instance paths in the front end that each stage holds
NOISE_STAGES = {
    "tia_a": ("xtiaa",),
    "tia_b": ("xtiab",),
    "meandac": ("xmeandac",),
    "bias": ("xbias",),
    "ctle1": ("xctle.xstage1",),
    "ctle2": ("xctle.xstage2",),
    "ctle3": ("xctle.xstage3",),
    "autozero": ("xctle.xautozero",),
    "offset_dac": ("xla.xoffset",),
    "la": ("xla.xstage1", "xla.xstage2"),
    "slicers": ("xslicere", "xslicero"),
}
# The detector models are the channel, not the receiver, so their resistors' noise is left out of the chain's
CHANNEL_INSTANCES = ("xdetector", "xshort")
# The chain's transimpedance at the top of the noise sweep must lie this far below its peak
NOISE_TOP_LEAST_LOSS = 30.0
CTLE_CODES = list(range(16))
LA_CODE = 8
DELAY_CODES = [0, 32, 63]
OFFSET_CODES = np.arange(-128, 128)
APERTURE_AMPLITUDE = 0.02
APERTURE_STEPS = np.linspace(-16e-12, 16e-12, 9)
APERTURE_LEVELS = [0.0, APERTURE_AMPLITUDE / 2, -APERTURE_AMPLITUDE / 2]
DATAPATH_CODE = 12
DATAPATH_BITS = 40
CLOCK_STEP = 2e-12
SLICER_STEP = 1e-12
TRIM_CODES = [-96, 0, 96]
TRIM_SPAN = 48e-3
TRIM_COARSE_STEPS = 9
TRIM_FINE_STEPS = 8
TRIM_MARGIN = 2e-3
TRIM_STEP = 1e-12
CLOCK_RUN = 6 * 2 * UI
DATAPATH_STEP = 2e-12
LEAK_STEP = 20e-6
LEAK_SWING_LEAST = 1e-3
MEANDAC_RUN = 32

# Lines of an operating point that failed, which a retried analysis leaves behind it
RETRIED_FAILURE = [
    r"\w+ simulation\(s\) aborted",
    r"Error: Transient op failed, timestep too small",
    r"Error: The operating point could not be simulated successfully\.?",
    r"doAnalyses: \w+:\s+Timestep too small;[^\n]*?trouble with node \"?[^\s\"]+\"?",
]

# Aborts, with a missing definition or an empty run
ABORT_PATTERNS = NGSPICE_ABORTS + [
    r"[Uu]nable to find definition",
    r"[Uu]nknown subckt",
    r"no simulations run",
]


class MeasurementError(Exception):
    """A block measurement that cannot give its data."""


@dataclass
class Measurements:
    """Raw block data at one corner, in SI units; complex arrays are AC responses."""
    vdd: float
    frequency: np.ndarray
    detector_response: np.ndarray
    tia_mean: np.ndarray
    tia_response: np.ndarray
    tia_noise_frequency: np.ndarray
    tia_noise_density: np.ndarray
    tia_noise_rms: float
    ctle_response: np.ndarray
    la_first_response: np.ndarray
    la_second_response: np.ndarray
    la_sweep_input: np.ndarray
    la_sweep_middle: np.ndarray
    la_sweep_output: np.ndarray
    la_output_common: float
    meandac_code: np.ndarray
    meandac_current: np.ndarray
    slicer_trim_code: np.ndarray
    slicer_trim_threshold: np.ndarray
    slicer_hysteresis: np.ndarray
    slicer_aperture_step: np.ndarray
    slicer_aperture_level: np.ndarray
    slicer_aperture_decision: np.ndarray
    slicer_resolve_time: np.ndarray
    slicer_resolve_input: np.ndarray
    slicer_noise_density: float
    clock_code: np.ndarray
    clock_rise: np.ndarray
    clock_complement_rise: np.ndarray
    clock_first_rise: np.ndarray
    datapath_code: int
    datapath_bits: np.ndarray
    datapath_start: float
    datapath_mean_dac: float
    datapath_time: np.ndarray
    datapath_output: np.ndarray
    datapath_input: np.ndarray
    datapath_middle: np.ndarray
    autozero_leak: float
    chain_noise_code: np.ndarray
    chain_noise_frequency: np.ndarray
    chain_noise_stages: np.ndarray
    chain_noise_stage_density: np.ndarray
    chain_noise_transimpedance: np.ndarray
    offset_code: np.ndarray = field(default_factory=lambda: np.zeros(0))
    offset_voltage: np.ndarray = field(default_factory=lambda: np.zeros(0))
    cpu_seconds: dict = field(default_factory=dict)

    def check(self):
        """Raise on a missing, empty or non-finite field, or arrays that do not line up."""
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("offset_code", "offset_voltage", "cpu_seconds"):
                continue
            if item.name == "chain_noise_stages":
                if np.asarray(value).ndim != 1 or len(value) == 0:
                    raise MeasurementError("measurement chain_noise_stages needs one name a stage")
                continue
            if value is None:
                raise MeasurementError(f"measurement {item.name} is missing")
            array = np.asarray(value)
            if item.type in (float, int) and array.ndim != 0:
                raise MeasurementError(f"measurement {item.name} should be one number, not {array.shape}")
            if array.size == 0:
                raise MeasurementError(f"measurement {item.name} is empty")
            if not np.all(np.isfinite(array)):
                raise MeasurementError(f"measurement {item.name} holds non-finite values")
        count = len(self.frequency)
        for name in ("detector_response", "la_first_response", "la_second_response"):
            if np.shape(getattr(self, name)) != (count,):
                raise MeasurementError(f"measurement {name} does not match the frequency grid")
        if np.shape(self.tia_response) != (len(self.tia_mean), count):
            raise MeasurementError("measurement tia_response does not match its means and frequencies")
        if np.shape(self.ctle_response) != (len(CTLE_CODES), count):
            raise MeasurementError("measurement ctle_response needs one response a CTLE code")
        if len(self.meandac_code) != len(self.meandac_current):
            raise MeasurementError("the mean DAC's codes and currents differ in length")
        if not (len(self.clock_code) == len(self.clock_rise) == len(self.clock_complement_rise)
                == len(self.clock_first_rise)):
            raise MeasurementError("the clock path's codes and edges differ in length")
        if not len(self.slicer_trim_code) == len(self.slicer_trim_threshold) == len(self.slicer_hysteresis):
            raise MeasurementError("the slicer's trim codes, thresholds and hysteresis differ in length")
        shape = (len(self.chain_noise_code), len(self.chain_noise_stages), len(self.chain_noise_frequency))
        if np.shape(self.chain_noise_stage_density) != shape:
            raise MeasurementError("measurement chain_noise_stage_density needs one density a code and a stage")
        if np.shape(self.chain_noise_transimpedance) != (shape[0], shape[2]):
            raise MeasurementError("measurement chain_noise_transimpedance needs one response a code")
        if len(self.offset_code) != len(self.offset_voltage):
            raise MeasurementError("the offset DAC's codes and voltages differ in length")
        for name in ("datapath_output", "datapath_input", "datapath_middle"):
            if len(getattr(self, name)) != len(self.datapath_time):
                raise MeasurementError(f"the data path's time and {name} differ in length")

    def to_npz(self, path):
        """Save every field in one file."""
        data = {item.name: np.asarray(getattr(self, item.name)) for item in fields(self) if item.name != "cpu_seconds"}
        data["cpu_names"] = np.array(list(self.cpu_seconds))
        data["cpu_values"] = np.array(list(self.cpu_seconds.values()), dtype=float)
        np.savez(path, **data)

    @classmethod
    def from_npz(cls, path):
        """Read a file written by to_npz."""
        with np.load(path) as data:
            values = {}
            for item in fields(cls):
                if item.name == "cpu_seconds":
                    values[item.name] = dict(zip(data["cpu_names"].tolist(), data["cpu_values"].tolist()))
                elif item.name in data:
                    array = data[item.name]
                    values[item.name] = array.item() if array.ndim == 0 else array
        measurements = cls(**values)
        measurements.check()
        return measurements


# Running ngspice

def check_log(text, returncode):
    """Raise on a failed or aborted ngspice run, whatever its exit code.

    An analysis that the deck retried once leaves the failure of its first try in the log; each abort must then
    have its own retry, and only the lines of a failed operating point are let pass."""
    if returncode != 0:
        raise MeasurementError(f"ngspice exited with code {returncode}")
    retried = len(re.findall(r"^retried \S+\s*$", text, re.MULTILINE))
    aborted = len(re.findall(r"simulation\(s\) aborted", text))
    if retried:
        if aborted != retried:
            raise MeasurementError(f"ngspice aborted {aborted} analyses and retried {retried}")
        for pattern in RETRIED_FAILURE:
            text = re.sub(pattern, "", text)
    line = abort_line(text, ABORT_PATTERNS)
    if line:
        raise MeasurementError(f"ngspice aborted: {line}")
    line = lost_operating_point(text)
    if line:
        raise MeasurementError(f"ngspice found no operating point: {line}")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text, cpu):
    """Write and run one deck in the folder, check its log, and add its CPU time."""
    deck = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"measure: running {name}", file=sys.stderr)
    start = child_seconds()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu[name] = cpu.get(name, 0.0) + child_seconds() - start
    with open(log_path) as log:
        text = log.read()
    try:
        check_log(text, result.returncode)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error} (see {log_path})") from error
    return text


def log_figures(text, names):
    """Figures echoed as 'name = value' in a log; every name must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the log gives {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


def read_columns(path, count, rows=2):
    """The value columns of a wrdata file, which pairs each value with its own scale column."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"garbled data file {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < rows:
        raise MeasurementError(f"data file {path} has shape {data.shape}, expected {2 * count} columns and "
                               f"{rows} rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"data file {path} holds non-finite values")
    return data[:, 0], data[:, 1::2]


def code_sweep(path, codes):
    """The one vector of a DC sweep that must step exactly the given codes."""
    scale, values = read_columns(path, 1, rows=len(codes))
    if len(scale) != len(codes) or np.any(np.abs(scale - codes) > 1e-6):
        raise MeasurementError(f"the sweep in {path} did not step codes {codes[0]} to {codes[-1]} one by one")
    return values[:, 0]


def read_complex(path, count):
    """Complex vectors written as real and imaginary columns in turn."""
    scale, values = read_columns(path, 2 * count)
    return scale, values[:, 0::2] + 1j * values[:, 1::2]


# Netlists

def subckt_ports(path, name):
    """The ports of a subcircuit as its file declares them."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise MeasurementError(f"{path} defines no subcircuit {name}")


def subckt_body(path, name):
    """The device lines of a subcircuit."""
    body = []
    inside = False
    with open(path) as handle:
        for raw in handle:
            words = raw.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
            elif words and words[0].lower() == ".ends" and inside:
                return body
            elif inside:
                body.append(raw.split("$")[0].strip())
    raise MeasurementError(f"{path} defines no subcircuit {name}")


def instance(label, path, name, nets, parameters=""):
    """An instance line that ties each port to the net of the same name unless nets says otherwise."""
    ports = subckt_ports(path, name)
    nodes = []
    for port in ports:
        net = nets.get(port, port)
        if port == "vss":
            net = nets.get(port, "0")
        nodes.append(net)
    return f"X{label} {' '.join(nodes)} {name} {parameters}".rstrip()


def la_middle_nets():
    """The nets between the LA's two stages, read from the parent."""
    path = os.path.join(ROOT, "analog/la.sp")
    ports = subckt_ports(path, "la")
    for line in subckt_body(path, "la"):
        words = line.split()
        if words and words[0].lower().startswith("x") and "la_stage" in [w.lower() for w in words]:
            stage = words[1:words.index(next(w for w in words if w.lower() == "la_stage"))]
            if stage[:2] == ports[:2]:
                return stage[2], stage[3]
    raise MeasurementError("analog/la.sp has no stage driven from the LA's inputs")


def swept_code_sources(prefix, width, control, signed=False):
    """Code lines that follow the value of a control voltage, so that a DC sweep steps every code."""
    lines = []
    bias = f"v({control})+{1 << width}.25" if signed else f"v({control})+0.25"
    for bit in reversed(range(width)):
        lines.append(f"B{prefix}{bit} {prefix}{bit} 0 v={{vdd}}*(floor(({bias})/{1 << bit})"
                     f"-2*floor(({bias})/{1 << (bit + 1)}))")
    return lines


def preamble(title, header, netlist, parents=True):
    includes = [f".include {header}", ".param cw={0.15f*cfac*wireload}", f".include {netlist}"]
    if parents:
        includes += [f".include {os.path.join(ROOT, path)}" for path in PARENTS]
        includes.append(f".include {os.path.join(ROOT, DETECTOR)}")
    return "\n".join([title] + includes) + "\n"


# Front end

def bias_line(netlist):
    return instance("bias", netlist, "bias", {})


def front_end_circuit(netlist, clocked=False):
    """Detector, TIA halves, mean DAC, CTLE, LA and both slicers as in the lane, with the LA's input split."""
    ctle_path = os.path.join(ROOT, "analog/ctle.sp")
    la_path = os.path.join(ROOT, "analog/la.sp")
    lines = [
        "* The gates used as capacitors leave inner device nodes singular at DC, so every node gets 1 Gohm.",
        "* Even so each operating point falls back to gmin stepping, which loses one now and then, with either",
        "* solver; the decks retry such an analysis on the other.",
        ".option rshunt=1e9 klu",
        "",
        "* supply and bias",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",
        bias_line(netlist),
        "",
        "* photocurrent through the detector, and a test current out of the pad",
        "Iphoto 0 photo dc {iphoto}" + (" pwl({pattern})" if clocked else ""),
        "Xdetector photo pad detector",
        "Itest pad 0 dc 0 ac 1",
        "",
        "* TIA halves, the mean DAC on half B",
        instance("tiaa", netlist, "tia_half", {"in": "pad", "out": "tiaa"}),
        instance("tiab", netlist, "tia_half", {"in": "replica", "out": "tiab"}, "creplica=630f"),
        "Vdacsense replica dacout 0",
        instance("meandac", netlist, "meandac", {"out": "dacout", "ibias": "ibdac"}),
        "Vdacvalue dacvalue 0 {dac}",
        *swept_code_sources("code", 9, "dacvalue"),
        "",
        "* CTLE at the swept code",
        "Vc3 c3 0 {vdd*floor(code/8)}",
        "Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}",
        "Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}",
        "Vc0 c0 0 {vdd*(code-2*floor(code/2))}",
        "Vautozero autozero 0 0",
        instance("ctle", ctle_path, "ctle", {"inp": "tiaa", "inn": "tiab", "outp": "ctlep", "outn": "ctlen",
                                             "ibias1": "ibctle1", "ibias2": "ibctle2", "ibias3": "ibctle3"}),
        "",
        "* a differential source between CTLE and LA for the LA's DC curve, zero otherwise",
        "Vsweep sweep 0 0",
        "Esweepp lainp ctlep sweep 0 0.5",
        "Esweepn lainn ctlen sweep 0 -0.5",
        instance("la", la_path, "la", {"inp": "lainp", "inn": "lainn", "outp": "slicep", "outn": "slicen",
                                       "ibias1": "ibla1", "ibias2": "ibla2"}),
    ]
    lines += ["Voffsetvalue offsetvalue 0 0", *swept_code_sources("offset", 8, "offsetvalue", signed=True)]
    lines += [
        "",
        "* both slicers as the LA's load",
        instance("slicere", netlist, "slicer", {"inp": "slicep", "inn": "slicen", "clk": "ck", "q": "qe",
                                                "qb": "qeb", **{f"trim{b}": "0" for b in range(8)}}),
        instance("slicero", netlist, "slicer", {"inp": "slicep", "inn": "slicen", "clk": "ckb", "q": "qo",
                                                "qb": "qob", **{f"trim{b}": "0" for b in range(8)}}),
    ]
    if clocked:
        lines += [
            "Vck cksource 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)",
            "Vckb ckbsource 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)",
            "Rck cksource ck {100*rfac}",
            "Rckb ckbsource ckb {100*rfac}",
        ]
    else:
        lines += ["Vck ck 0 0", "Vckb ckb 0 0"]
    lines += [
        "",
        "* short-circuit response of a second detector",
        "Ishort 0 shortphoto dc 0 ac 1",
        "Xshort shortphoto shortpad detector",
        "Vshort shortpad 0 0",
        "",
        "* wire loads",
    ]
    lines += [f"Cw_{net} {net} 0 {{cw}}" for net in
              ("pad", "replica", "tiaa", "tiab", "ctlep", "ctlen", "slicep", "slicen", "vb1", "vb2", "ibdac",
               "ibctle1", "ibctle2", "ibctle3", "ibla1", "ibla2", "ck", "ckb")]
    return "\n".join(lines) + "\n"


AC_VECTORS = ["v(tiaa)-v(tiab)", "v(ctlep)-v(ctlen)", "v({mid}p)-v({mid}n)", "v(slicep)-v(slicen)", "-i(vshort)"]


def ac_write(name):
    middle = la_middle_nets()
    vectors = [vector.replace("{mid}p", f"xla.{middle[0]}").replace("{mid}n", f"xla.{middle[1]}")
               for vector in AC_VECTORS]
    return f"wrdata {name} " + " ".join(f"real({v}) imag({v})" for v in vectors)


def probe_lines():
    """Vectors in the constants plot that stand in for an analysis's own while it has failed: every analysis
    starts from the constants plot, and a failed one leaves it current."""
    return ["setplot const", "let vdd = -1", "let frequency = -1", "let inoise_total = -1"]


def retried(analysis, label, failed="mean(vdd) < 0", solver="sparse", back="klu"):
    """An analysis, and the same analysis on the other solver if the first try found no operating point."""
    return ["setplot const", analysis, f"if {failed}", f'echo "retried {label}"', f"option {solver}", analysis,
            f"option {back}", "end"]


def balance_lines(suffix=""):
    """Set the pad's mean to the mean DAC's current, so that the chain sits at zero."""
    return [*retried("op", f"balance{suffix}"), f"let dac_current{suffix} = i(vdacsense)",
            f"alter @iphoto[dc] = $&dac_current{suffix}", *retried("op", f"balanced{suffix}"),
            f"let dac_current{suffix} = i(vdacsense)", f'echo "dac_current{suffix} = $&dac_current{suffix}"',
            f"let balance{suffix} = v(slicep)-v(slicen)", f'echo "la_output_balance{suffix} = $&balance{suffix}"']


def ctle_code_lines(code):
    """Alter the CTLE code lines for the next analysis."""
    return [f"alter vc{bit} = {'$supply' if (code >> bit) & 1 else '0'}" for bit in (3, 2, 1, 0)]


def autozero_nets(netlist):
    """The nets that the autozero switch shorts, CTLE2's inputs, from the CTLE parent and the switch's ports."""
    ports = subckt_ports(netlist, "autozero")
    for line in subckt_body(os.path.join(ROOT, "analog/ctle.sp"), "ctle"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) == len(ports) + 2 and words[0].lower().startswith("x") and words[-1].lower() == "autozero":
            nets = dict(zip(ports, words[1:-1]))
            if "inp" in nets and "inn" in nets:
                return nets["inp"], nets["inn"]
    raise MeasurementError("analog/ctle.sp has no autozero switch with ports inp and inn")


def leak_lines(netlist, delta):
    """CTLE2's input difference with the switch off and on, the pad's mean swept across the balance each time."""
    first, second = autozero_nets(netlist)
    # the sweep stops half a step past its second point, so that rounding neither adds nor drops a point
    lines = [*ctle_code_lines(LA_CODE), f"let photo_down = $first_photo - {delta:.4g}",
             f"let photo_stop = $first_photo + {1.5 * delta:.4g}", 'set photo_down = "$&photo_down"',
             'set photo_stop = "$&photo_stop"']
    for state, level in (("off", "0"), ("on", "$supply")):
        lines += [f"alter vautozero = {level}",
                  *retried(f"dc iphoto $photo_down $photo_stop {2 * delta:.4g}", f"autozero_{state}"),
                  f"let leak = v(xctle.{first})-v(xctle.{second})", f"let points_{state} = length(leak)",
                  f'echo "autozero_{state}_points = $&points_{state}"']
        lines += [f"let autozero_{state}_{side} = leak[{index}]" for index, side in enumerate(("down", "up"))]
        lines += [f'echo "autozero_{state}_{side} = $&autozero_{state}_{side}"' for side in ("down", "up")]
    lines.append("alter vautozero = 0")
    return lines


def autozero_leak(figures):
    """Share of CTLE1's differential output left at CTLE2's input with the switch on, from the four DC points."""
    if figures["autozero_off_points"] != 2 or figures["autozero_on_points"] != 2:
        raise MeasurementError("a sweep of the pad's mean for the autozero switch's leak did not take two points")
    swing_off = figures["autozero_off_up"] - figures["autozero_off_down"]
    swing_on = figures["autozero_on_up"] - figures["autozero_on_down"]
    if abs(swing_off) < LEAK_SWING_LEAST:
        raise MeasurementError(f"CTLE1's output moved {1e3 * swing_off:.3g} mV with the switch off, too little to "
                               "measure the switch's leak")
    leak = swing_on / swing_off
    if not 0.0 <= leak < 1.0:
        raise MeasurementError(f"the autozero switch leaves {leak:.3g} of CTLE1's output, not a share below one")
    return float(leak)


def front_end_deck(header, netlist, codes):
    """AC at every CTLE code and both means, the autozero switch's leak, the LA's DC curve and the offset DAC."""
    middle = la_middle_nets()
    control = [*probe_lines(), "* balance at the first mean", *balance_lines(), "let supply = v(vdd)",
               'set supply = "$&supply"', 'set first_photo = "$&dac_current"',
               "let common = (v(slicep)+v(slicen))/2", 'echo "la_output_common = $&common"']
    control.append("* respond at each CTLE code")
    for code in CTLE_CODES:
        control += [*ctle_code_lines(code), *retried(f"ac {AC_SWEEP}", f"ac_code{code}", "length(frequency) < 2"),
                    ac_write(f"ac_code{code}.txt")]
    control += ["* step the pad's mean with the autozero switch off and on", *leak_lines(netlist, LEAK_STEP)]
    control += [
        "* sweep the LA's input outward from the balanced point, each way",
        *retried("dc vsweep 0 0.2 0.001", "la_dc_up"),
        f"wrdata la_dc_up.txt v(lainp)-v(lainn) v(xla.{middle[0]})-v(xla.{middle[1]}) v(slicep)-v(slicen)",
        *retried("dc vsweep 0 -0.2 -0.001", "la_dc_down"),
        f"wrdata la_dc_down.txt v(lainp)-v(lainn) v(xla.{middle[0]})-v(xla.{middle[1]}) v(slicep)-v(slicen)",
    ]
    control += ["* sweep every offset DAC code",
                *retried(f"dc voffsetvalue {OFFSET_CODES[0]} {OFFSET_CODES[-1]} 1", "offset"),
                "wrdata offset.txt v(lainp)-v(lainn)"]
    control += ["* respond at the second mean", f"alter vdacvalue = {codes[1]}", "alter @iphoto[dc] = 300u",
                *balance_lines("_second"), *retried(f"ac {AC_SWEEP}", "ac_second", "length(frequency) < 2"),
                ac_write("ac_second.txt")]
    text = preamble("Kauri front end, small signal", header, netlist)
    text += f".param code={LA_CODE} iphoto=150u dac={codes[0]}\n"
    text += front_end_circuit(netlist)
    # Newton's first try at each operating point, from zero or from the last one, fails at every corner before gmin
    # stepping finds the point, so each one starts with gmin stepping
    text += ".control\nset num_threads=1\noption noopiter\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def tia_noise_deck(header, netlist, dac):
    """The TIA's input noise across both halves at the first mean, with the CTLE as its load and no LA, whose
    operating point is the hard one and which adds no noise at the TIA's output."""
    ctle_path = os.path.join(ROOT, "analog/ctle.sp")
    text = preamble("Kauri TIA noise", header, netlist)
    text += f".param code={LA_CODE} iphoto=150u dac={dac}\n"
    text += "\n".join([
        ".option rshunt=1e9",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",
        bias_line(netlist),
        "Iphoto 0 photo dc {iphoto}",
        "Xdetector photo pad detector",
        "Itest pad 0 dc 0 ac 1",
        instance("tiaa", netlist, "tia_half", {"in": "pad", "out": "tiaa"}),
        instance("tiab", netlist, "tia_half", {"in": "replica", "out": "tiab"}, "creplica=630f"),
        "Vdacsense replica dacout 0",
        instance("meandac", netlist, "meandac", {"out": "dacout", "ibias": "ibdac"}),
        "Vdacvalue dacvalue 0 {dac}",
        *swept_code_sources("code", 9, "dacvalue"),
        *[f"V{bit} {bit} 0 {{vdd*(floor(code/{1 << index})-2*floor(code/{2 << index}))}}"
          for index, bit in enumerate(("c0", "c1", "c2", "c3"))],
        "Vautozero autozero 0 0",
        instance("ctle", ctle_path, "ctle", {"inp": "tiaa", "inn": "tiab", "outp": "ctlep", "outn": "ctlen",
                                             "ibias1": "ibctle1", "ibias2": "ibctle2", "ibias3": "ibctle3"}),
        *[f"Nload_{net} {net} {net} 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07"
          for net in unused_bias_outputs(netlist, ("ibdac", "ibctle1", "ibctle2", "ibctle3", "vb1", "vb2"))],
        *[f"Cw_{net} {net} 0 {{cw}}" for net in ("pad", "replica", "tiaa", "tiab", "ctlep", "ctlen", "vb1", "vb2",
                                                 "ibdac", "ibctle1", "ibctle2", "ibctle3")],
        ".control", "set num_threads=1", *probe_lines(),
        *retried("op", "noise_start", solver="klu", back="sparse"), "let photo = i(vdacsense)",
        "alter @iphoto[dc] = $&photo",
        # KLU has no noise analysis. On SPARSE the noise's own operating point, after the photocurrent moves, spent
        # about 40 s failing from its first Newton at some corners before gmin stepping found it, so it starts there.
        "setplot const", "option noopiter", f"noise v(tiaa, tiab) itest {NOISE_SWEEP}",
        'echo "tia_noise_total = $&inoise_total"',
        "setplot previous",
        "wrdata tia_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"
    return text


# Noise of the whole chain

def chain_noise_deck(header, netlist, dac):
    """Noise at the LA's input (CTLE3's output) from the test current at the pad, at each measured CTLE code, with
    every generator's own spectrum written to a binary raw file a code."""
    control = [*probe_lines(), "* balance at the first mean", *balance_lines(), "let supply = v(vdd)",
               'set supply = "$&supply"',
               # KLU has no noise analysis, and the noise's own operating point fails its first Newton try as the
               # TIA noise deck's does, so it starts from gmin stepping
               "option sparse", "option noopiter", "set filetype=binary"]
    for code in CHAIN_NOISE_CODES:
        control += [f"* noise at CTLE code {code}", *ctle_code_lines(code), "setplot const",
                    f"noise v(ctlep, ctlen) itest {CHAIN_NOISE_SWEEP} 1", "setplot previous",
                    f"write chainnoise_code{code}.raw all"]
    text = preamble("Kauri chain noise", header, netlist)
    text += f".param code={CHAIN_NOISE_CODES[0]} iphoto=150u dac={dac}\n"
    text += front_end_circuit(netlist)
    text += ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def read_raw(path):
    """Names and values (one row a point) of a real ngspice raw file, binary or ASCII."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing raw file {path}")
    with open(path, "rb") as handle:
        content = handle.read()
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        head, found, body = content.partition(marker)
        if found:
            break
    else:
        raise MeasurementError(f"the raw file {path} holds no data section")
    text = head.decode("ascii", errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE)
    flags = re.search(r"^Flags:\s*(\S+)", text, re.MULTILINE)
    if not variables or not points or not flags or flags.group(1) != "real":
        raise MeasurementError(f"the raw file {path} lacks its counts or is not real")
    count, rows = int(variables.group(1)), int(points.group(1))
    table = re.split(r"^Variables:\s*$", text, maxsplit=1, flags=re.MULTILINE)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", table[-1], re.MULTILINE) if len(table) == 2 else []
    if len(names) != count or rows < 2:
        raise MeasurementError(f"the raw file {path} names {len(names)} of {count} variables over {rows} points")
    if binary:
        if len(body) < 8 * count * rows:
            raise MeasurementError(f"the raw file {path} stops early")
        values = np.frombuffer(body, dtype="<f8", count=count * rows).reshape(rows, count)
    else:
        words = body.split()
        if len(words) != (count + 1) * rows:
            raise MeasurementError(f"the raw file {path} holds {len(words)} words, not {(count + 1) * rows}")
        try:
            table = np.array(words, dtype=float).reshape(rows, count + 1)
        except ValueError as error:
            raise MeasurementError(f"garbled raw file {path}: {error}") from error
        if np.any(table[:, 0] != np.arange(rows)):
            raise MeasurementError(f"the raw file {path} numbers its points out of order")
        values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"the raw file {path} holds non-finite values")
    return names, np.array(values)


def noise_instance(name):
    """The instance path of a device from its noise vector's name, without the device-type prefix."""
    path = name[len("onoise_"):]
    return path.split(".", 1)[1] if "." in path else path


def stage_of(path):
    """The stage that holds a device path, "channel" for the detector models, or "other"."""
    if any(path.startswith(instance + ".") for instance in CHANNEL_INSTANCES):
        return "channel"
    for stage, instances in NOISE_STAGES.items():
        if any(path.startswith(instance + ".") for instance in instances):
            return stage
    return "other"


def group_noise(names, values, source):
    """Frequency, power density (V^2/Hz) of each stage and of the channel, and the transimpedance (ohm), from a
    noise spectrum plot written with one summary a point.

    Each device gives its own total (onoise_DEVICE) ahead of its generators (onoise_DEVICE_GENERATOR), in V/rtHz.
    The devices' powers must add up to the plot's onoise_spectrum."""
    if names[:2] != ["frequency", "inoise_spectrum"] or "onoise_spectrum" not in names:
        raise MeasurementError(f"{source} is not a noise spectrum plot")
    frequency = values[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"the frequencies of {source} do not rise")
    devices = []
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if devices and name.startswith(devices[-1][0] + "_"):
            continue
        devices.append((name, index))
    if not devices:
        raise MeasurementError(f"{source} gives no generator of its own; write it with one summary a point")
    power = {stage: np.zeros(len(frequency)) for stage in [*NOISE_STAGES, "channel", "other"]}
    for name, index in devices:
        power[stage_of(noise_instance(name))] += values[:, index] ** 2
    total = values[:, names.index("onoise_spectrum")] ** 2
    added = sum(power.values())
    if np.any(np.abs(added - total) > 1e-3 * total):
        raise MeasurementError(f"the devices of {source} add up to {np.max(added / total):.4g} times its total")
    empty = [stage for stage in NOISE_STAGES if not np.any(power[stage] > 0)]
    if empty:
        raise MeasurementError(f"{source} holds no noise from {', '.join(empty)}")
    channel = power.pop("channel")
    transimpedance = np.sqrt(total) / values[:, 1]
    return frequency, power, channel, transimpedance


def measure_chain_noise(folder, header, netlist, dac, cpu):
    """Each stage's noise density at the LA's input at the measured CTLE codes."""
    run_deck(folder, "chainnoise", chain_noise_deck(header, netlist, dac), cpu)
    densities, responses = [], []
    reference = None
    for code in CHAIN_NOISE_CODES:
        path = os.path.join(folder, f"chainnoise_code{code}.raw")
        frequency, power, _, transimpedance = group_noise(*read_raw(path), path)
        if reference is None:
            reference = frequency
        elif len(frequency) != len(reference) or np.any(frequency != reference):
            raise MeasurementError(f"the noise run at code {code} has other frequencies")
        if transimpedance[-1] > transimpedance.max() / NOISE_TOP_LEAST_LOSS:
            raise MeasurementError(f"at code {code} the chain's transimpedance at {reference[-1] / 1e9:.3g} GHz is "
                                   f"{transimpedance[-1]:.3g} ohm against {transimpedance.max():.3g} ohm at its peak, "
                                   "so the noise band stops too early")
        densities.append(np.sqrt(np.array(list(power.values()))))
        responses.append(transimpedance)
        # each raw file holds every generator's spectrum, about 4 MB, and the grouped densities are kept instead
        os.remove(path)
    stages = list(power)
    print("measure: chain noise at the LA's input, code " + ", ".join(
        f"{code} {1e3 * np.sqrt(np.trapezoid(np.sum(density ** 2, axis=0), reference)):.2f} mV"
        for code, density in zip(CHAIN_NOISE_CODES, densities)), file=sys.stderr)
    return {"chain_noise_code": np.array(CHAIN_NOISE_CODES), "chain_noise_frequency": reference,
            "chain_noise_stages": np.array(stages), "chain_noise_stage_density": np.array(densities),
            "chain_noise_transimpedance": np.array(responses)}


def meandac_deck(header, netlist):
    """DC sweep of every mean DAC code into half B."""
    text = preamble("Kauri mean DAC", header, netlist, parents=False)
    text += "\n".join([
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 20u",
        bias_line(netlist),
        instance("tiab", netlist, "tia_half", {"in": "replica", "out": "tiab"}, "creplica=630f"),
        "Vdacsense replica dacout 0",
        instance("meandac", netlist, "meandac", {"out": "dacout", "ibias": "ibdac"}),
        "Vdacvalue dacvalue 0 0",
        *swept_code_sources("code", 9, "dacvalue"),
        "* CTLE1's input pair as the load",
        "Cload tiab 0 3f",
        *[f"Cw_{net} {net} 0 {{cw}}" for net in ("replica", "tiab", "vb1", "vb2", "ibdac")],
        *[f"Nload_{net} {net} {net} 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07"
          for net in unused_bias_outputs(netlist, ("ibdac", "vb1", "vb2"))],
        ".options itl1=500 itl2=500",
        ".control", "set num_threads=1",
        # A sweep point where a high code bit flips often fails its 500 iterations and falls back to gmin stepping,
        # so each run of 32 codes starts from gmin stepping and appends its currents
        "option noopiter", "set appendwrite",
        *[line for first in range(0, 512, MEANDAC_RUN)
          for line in (f"dc vdacvalue {first} {first + MEANDAC_RUN - 1} 1", "wrdata meandac.txt i(vdacsense)")],
        ".endc",
        ".end",
    ]) + "\n"
    return text


def unused_bias_outputs(netlist, used):
    """The bias block's current outputs that a deck leaves without their stage."""
    ports = subckt_ports(netlist, "bias")
    return [port for port in ports if port.startswith("ib") and port not in used]


def measure_front_end(folder, header, netlist, cpu):
    """Mean DAC, then the front end at the codes nearest 150 and 300 uA."""
    # the deck appends to its data file, so a file of an earlier run must go first
    if os.path.exists(os.path.join(folder, "meandac.txt")):
        os.remove(os.path.join(folder, "meandac.txt"))
    run_deck(folder, "meandac", meandac_deck(header, netlist), cpu)
    current = code_sweep(os.path.join(folder, "meandac.txt"), np.arange(512))
    chosen = [int(np.argmin(np.abs(current - target))) for target in (150e-6, 300e-6)]

    log = run_deck(folder, "frontend", front_end_deck(header, netlist, chosen), cpu)
    figures = log_figures(log, ["dac_current", "dac_current_second", "la_output_common", "la_output_balance",
                                "la_output_balance_second"])
    noise_total = log_figures(run_deck(folder, "tianoise", tia_noise_deck(header, netlist, chosen[0]), cpu),
                              ["tia_noise_total"])["tia_noise_total"]
    if not noise_total > 0:
        raise MeasurementError(f"the TIA's noise came out as {noise_total:.4g} A")
    for name in ("la_output_balance", "la_output_balance_second"):
        if abs(figures[name]) > 20e-3:
            raise MeasurementError(f"the chain did not balance: {name} = {figures[name]:.4g} V")

    ctle = []
    tia = []
    for code in CTLE_CODES:
        frequency, values = read_complex(os.path.join(folder, f"ac_code{code}.txt"), len(AC_VECTORS))
        ctle.append(values[:, 1] / values[:, 0])
        if code == LA_CODE:
            reference = frequency
            tia.append(values[:, 0])
            detector = values[:, 4]
            first = values[:, 2] / values[:, 1]
            second = values[:, 3] / values[:, 2]
        elif len(frequency) != len(ctle[0]):
            raise MeasurementError("the AC runs differ in their frequencies")
    frequency_second, values = read_complex(os.path.join(folder, "ac_second.txt"), len(AC_VECTORS))
    if len(frequency_second) != len(reference) or np.any(frequency_second != reference):
        raise MeasurementError("the second mean's AC run has other frequencies")
    tia.append(values[:, 0])

    noise_frequency, noise = read_columns(os.path.join(folder, "tia_noise.txt"), 1)
    _, up = read_columns(os.path.join(folder, "la_dc_up.txt"), 3, rows=100)
    _, down = read_columns(os.path.join(folder, "la_dc_down.txt"), 3, rows=100)
    curve = np.vstack([down[:0:-1], up])
    result = {
        "frequency": reference,
        "detector_response": detector,
        "tia_mean": np.array([figures["dac_current"], figures["dac_current_second"]]),
        "tia_response": np.array(tia),
        "tia_noise_frequency": noise_frequency,
        "tia_noise_density": noise[:, 0],
        "tia_noise_rms": noise_total,
        "ctle_response": np.array(ctle),
        "la_first_response": first,
        "la_second_response": second,
        "la_sweep_input": curve[:, 0],
        "la_sweep_middle": curve[:, 1],
        "la_sweep_output": curve[:, 2],
        "la_output_common": figures["la_output_common"],
        "meandac_code": np.arange(512),
        "meandac_current": current,
    }
    leak = autozero_leak(log_figures(log, [f"autozero_{state}_{side}" for state in ("off", "on")
                                           for side in ("up", "down", "points")]))
    print(f"measure: the autozero switch leaves {100 * leak:.1f} % of CTLE1's output at CTLE2's input",
          file=sys.stderr)
    result["autozero_leak"] = leak
    result["offset_code"] = np.array(OFFSET_CODES)
    result["offset_voltage"] = code_sweep(os.path.join(folder, "offset.txt"), OFFSET_CODES)
    return result


# Clock path

def clock_deck(header, netlist, stop):
    """One clock buffer and delay line for each delay code, from the bench clock and loaded as in the lane."""
    lines = [
        preamble("Kauri clock path", header, netlist, parents=False),
        ".option rshunt=1e9 klu",
        "Vdd vdd 0 {vdd}",
        "* 8 GHz through 50 ohm a side, as the lane's bench clock",
        "Vclockp clocksourcep 0 pulse({vdd/2-0.15} {vdd/2+0.15} 0 15p 15p 47.5p 125p)",
        "Vclockn clocksourcen 0 pulse({vdd/2+0.15} {vdd/2-0.15} 0 15p 15p 47.5p 125p)",
        "* slicer inputs 20 mV apart about the LA's output common mode",
        "Vslicep slicep 0 {vdd*0.64+0.01}",
        "Vslicen slicen 0 {vdd*0.64-0.01}",
        "Vrst rst 0 pulse({vdd} 0 200p 10p 10p 1 2)",
    ]
    names = []
    for code in DELAY_CODES:
        label = f"c{code}"
        nets = {name: f"{name}{label}" for name in ("clkinp", "clkinn", "ckbufp", "ckbufn", "ck", "ckb", "qe", "qeb",
                                                    "qer", "qo", "qob", "clk4", "clk4b")}
        lines += [
            f"* delay code {code}",
            f"Rclockp{label} clocksourcep {nets['clkinp']} 50",
            f"Rclockn{label} clocksourcen {nets['clkinn']} 50",
            instance(f"clkbuf{label}", netlist, "clkbuf", {"ckinp": nets["clkinp"], "ckinn": nets["clkinn"],
                                                           "ckp": nets["ckbufp"], "ckn": nets["ckbufn"]}),
            instance(f"delayline{label}", netlist, "delayline",
                     {"inp": nets["ckbufp"], "inn": nets["ckbufn"], "outp": nets["ck"], "outn": nets["ckb"],
                      **{f"dly{line}": ("vdd" if line <= code else "0") for line in range(1, 64)}}),
            instance(f"slicere{label}", netlist, "slicer", {"inp": "slicep", "inn": "slicen", "clk": nets["ck"],
                                                            "q": nets["qe"], "qb": nets["qeb"],
                                                            **{f"trim{b}": "0" for b in range(8)}}),
            instance(f"slicero{label}", netlist, "slicer", {"inp": "slicep", "inn": "slicen", "clk": nets["ckb"],
                                                            "q": nets["qo"], "qb": nets["qob"],
                                                            **{f"trim{b}": "0" for b in range(8)}}),
            instance(f"retime{label}", netlist, "tspc_dff", {"d": nets["qe"], "clk": nets["ckb"], "q": nets["qer"]}),
            instance(f"divide4{label}", netlist, "tspc_div2", {"clk": nets["ck"], "rst": "rst", "q": nets["clk4"],
                                                               "qb": nets["clk4b"]}),
            *[f"Cw_{net} {net} 0 {{cw}}" for net in nets.values()],
        ]
        names += [f"v({nets['ck']})", f"v({nets['ckb']})"]
    lines += [f".tran {CLOCK_STEP:.3g} {stop:.4e} 0 {CLOCK_STEP:.3g}", ".control", "set num_threads=1", "run",
              "wrdata clock.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, signal, level, edge):
    """Times at which a signal crosses a level on the given edge, by linear interpolation."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_phase(edges, start, stop):
    """The one edge inside a window, as a phase of the clock period."""
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) != 1:
        raise MeasurementError(f"{len(inside)} clock edges between {start:.4g} and {stop:.4g} s, expected 1")
    return float(inside[0] % CLOCK_PERIOD)


def measure_clock(folder, header, netlist, vdd, cpu):
    """CK and CKB rising edges at each delay code, as phases of the bench clock, and one period of CK."""
    stop = CLOCK_RUN
    run_deck(folder, "clock", clock_deck(header, netlist, stop), cpu)
    time, values = read_columns(os.path.join(folder, "clock.txt"), 2 * len(DELAY_CODES), rows=100)
    if time[-1] < stop * 0.999:
        raise MeasurementError("the clock path's transient stopped early")
    rise = []
    rise_complement = []
    first = []
    for index in range(len(DELAY_CODES)):
        edges = crossings(time, values[:, 2 * index], vdd / 2, "rise")
        if len(edges) == 0:
            raise MeasurementError(f"CK never rises at delay code {DELAY_CODES[index]}")
        first.append(edges[0])
        # the last whole period is the settled one
        rise.append(edge_phase(edges, stop - CLOCK_PERIOD, stop))
        rise_complement.append(edge_phase(crossings(time, values[:, 2 * index + 1], vdd / 2, "rise"),
                                          stop - CLOCK_PERIOD, stop))

    # keep one period of CK at a middle code for the slicer decks
    middle = len(DELAY_CODES) // 2
    window = (time >= stop - CLOCK_PERIOD - 2e-12) & (time <= stop)
    waveform = (time[window] - (stop - CLOCK_PERIOD), values[window, 2 * middle])
    return {"clock_code": np.array(DELAY_CODES), "clock_rise": np.array(rise),
            "clock_complement_rise": np.array(rise_complement), "clock_first_rise": np.array(first)}, waveform


# Slicer

def pulse_clock(waveform, cycles, first_edge, vdd):
    """A pulse source with the measured CK's slopes at vdd/2 and its duty cycle, rising through vdd/2 at
    first_edge plus whole periods. A pulse has four breakpoints a period where the measured waveform has many."""
    moments, values = waveform
    rises = crossings(moments, values, vdd / 2, "rise")
    falls = crossings(moments, values, vdd / 2, "fall")
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError("the measured clock period lacks an edge")
    slope = np.gradient(values, moments)
    rise_time = vdd / np.interp(rises[0], moments, slope)
    fall_time = -vdd / np.interp(falls[0], moments, slope)
    high = (falls[0] - rises[0]) % CLOCK_PERIOD
    if not (0 < rise_time < CLOCK_PERIOD / 4 and 0 < fall_time < CLOCK_PERIOD / 4):
        raise MeasurementError("the measured clock edges are too slow for a pulse")
    delay = first_edge - rise_time / 2
    width = high - rise_time / 2 - fall_time / 2
    source = (f"pulse(0 {{vdd}} {delay:.5e} {rise_time:.5e} {fall_time:.5e} {width:.5e} "
              f"{CLOCK_PERIOD:.5e})")
    return source, first_edge + CLOCK_PERIOD * np.arange(cycles)


def pwl(points):
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def slicer_instance(label, netlist, difference, trim=0):
    """One slicer on CK with its own input through 300 ohm a side, about the LA's output common mode."""
    word = trim % 256
    trims = {f"trim{bit}": ("vdd" if (word >> bit) & 1 else "0") for bit in range(8)}
    return [f"Ep{label} sourcep{label} common {difference} 0 0.5",
            f"En{label} sourcen{label} common {difference} 0 -0.5",
            f"Rp{label} sourcep{label} inp{label} {{300*rfac}}",
            f"Rn{label} sourcen{label} inn{label} {{300*rfac}}",
            *[f"Cw_{net}{label} {net}{label} 0 {{cw}}" for net in ("inp", "inn", "q", "qb")],
            instance(f"slicer{label}", netlist, "slicer", {"inp": f"inp{label}", "inn": f"inn{label}", "clk": "ck",
                                                           "q": f"q{label}", "qb": f"qb{label}", **trims}),
            f".ic v(q{label})=0 v(qb{label})={{vdd}}"]


def slicer_deck(title, header, netlist, clock, common, sources, stop, output, step=SLICER_STEP):
    """Slicers on a clock like the measured CK, each with its own input difference."""
    lines = [preamble(title, header, netlist, parents=False), ".option klu", "Vdd vdd 0 {vdd}",
             f"Vcommon common 0 {common:.6g}",
             f"Vck ck 0 {clock}", "Cw_ck ck 0 {cw}"]
    names = []
    for label, (points, trim) in sources.items():
        lines.append(f"Vdifference{label} difference{label} 0 pwl({pwl(points)})")
        lines += slicer_instance(label, netlist, f"difference{label}", trim)
        names += [f"v(q{label})", f"v(inp{label})-v(inn{label})"]
    lines += [f".tran {step:.3g} {stop:.4e} 0 {step:.3g}", ".control", "set num_threads=1", "run",
              f"wrdata {output} " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_input(edges, cycles):
    """PWL input of one slicer: before each edge it sits at its low value and moves to its high value at the
    cycle's step time, then returns to the next cycle's low value 45 ps after the edge."""
    points = [(0.0, cycles[0][1])]
    for edge, (step, low, high) in zip(edges, cycles):
        moment = edge + step
        points += [(max(moment - 0.5e-12, points[-1][0] + 1e-13), low), (moment + 0.5e-12, high),
                   (edge + 45e-12, high)]
        points.append((edge + 46e-12, low))
    return points


def step_cycles(steps, level, amplitude=APERTURE_AMPLITUDE):
    """A zero decision, then one step from level - amplitude to level + amplitude a cycle."""
    cycles = [(0.0, -amplitude, -amplitude)]
    cycles += [(step, level - amplitude, level + amplitude) for step in steps]
    return cycles


def read_decisions(folder, output, count, edges, vdd):
    time, values = read_columns(os.path.join(folder, output), 2 * count, rows=100)
    if time[-1] < edges[-1] + 100e-12:
        raise MeasurementError(f"the transient of {output} stopped early")
    return time, values


def measure_slicer(folder, header, netlist, vdd, common, waveform, cpu):
    """Aperture, resolution, trim step and threshold, and an estimate of the input noise."""
    amplitude = APERTURE_AMPLITUDE

    # coarse aperture on one slicer, then the resolution after a zero decision at 1 mV and 10 mV
    cycles = step_cycles(APERTURE_STEPS, 0.0)
    resolve_first = len(cycles) + 1
    cycles += [(0.0, -10e-3, -10e-3), (-60e-12, -10e-3, 1e-3), (0.0, -10e-3, -10e-3), (-60e-12, -10e-3, 10e-3)]
    clock, edges = pulse_clock(waveform, len(cycles), 60e-12, vdd)
    stop = edges[-1] + 110e-12
    deck = slicer_deck("Kauri slicer aperture", header, netlist, clock, common,
                       {"0": (cycle_input(edges, cycles), 0)}, stop, "aperture.txt")
    run_deck(folder, "aperture", deck, cpu)
    time, values = read_decisions(folder, "aperture.txt", 1, edges, vdd)
    decided = decisions_at(time, values[:, 0], edges + 100e-12, vdd)
    if decided[0] != 0:
        raise MeasurementError("the slicer did not decide zero on its first cycle")
    coarse = decided[1:1 + len(APERTURE_STEPS)]
    resolve = []
    for index in (resolve_first, resolve_first + 2):
        if decided[index - 1] != 0 or decided[index] != 1:
            raise MeasurementError("the slicer did not resolve its small input after a zero")
        rises = crossings(time, values[:, 0], vdd / 2, "rise")
        rises = rises[(rises > edges[index]) & (rises < edges[index] + CLOCK_PERIOD)]
        resolve.append(rises[0] - edges[index])

    # fine aperture about the bracket, and the quartiles at a quarter and three quarters of the window
    flips = np.nonzero(np.diff(coarse) != 0)[0]
    if len(flips) != 1 or coarse[0] != 1:
        raise MeasurementError(f"the coarse aperture decisions do not flip once: {coarse.tolist()}")
    low = APERTURE_STEPS[flips[0]]
    step = APERTURE_STEPS[1] - APERTURE_STEPS[0]
    fine = low + np.linspace(0.0, step, 9)
    centre = low + step / 2
    quartile = centre + np.linspace(-step, step, 5)
    cycles = step_cycles(fine, 0.0)
    cycles += step_cycles(quartile, APERTURE_LEVELS[1])
    cycles += step_cycles(quartile, APERTURE_LEVELS[2])
    clock, edges = pulse_clock(waveform, len(cycles), 60e-12, vdd)
    stop = edges[-1] + 110e-12
    deck = slicer_deck("Kauri slicer aperture, fine", header, netlist, clock, common,
                       {"0": (cycle_input(edges, cycles), 0)}, stop, "aperture_fine.txt")
    run_deck(folder, "aperture_fine", deck, cpu)
    time, values = read_decisions(folder, "aperture_fine.txt", 1, edges, vdd)
    decided = decisions_at(time, values[:, 0], edges + 100e-12, vdd)
    groups = np.split(decided, np.cumsum([len(fine) + 1, len(quartile) + 1])[:2])
    if any(group[0] != 0 for group in groups):
        raise MeasurementError("the slicer did not decide zero before a fine aperture group")

    thresholds, hysteresis = measure_trim(folder, header, netlist, vdd, common, waveform, cpu)
    for code, threshold, width in zip(TRIM_CODES, thresholds, hysteresis):
        print(f"measure: slicer threshold {1e3 * threshold:.1f} mV at trim code {code}, rising less falling edge "
              f"{1e3 * width:.1f} mV", file=sys.stderr)

    log = run_deck(folder, "slicernoise", noise_deck(header, netlist, common, vdd), cpu)
    density = log_figures(log, ["slicer_noise_density"])["slicer_noise_density"]
    return {
        "slicer_trim_code": np.array(TRIM_CODES),
        "slicer_trim_threshold": np.array(thresholds),
        "slicer_hysteresis": np.array(hysteresis),
        "slicer_aperture_step": np.concatenate([APERTURE_STEPS, fine, quartile, quartile]),
        "slicer_aperture_level": np.concatenate([np.zeros(len(APERTURE_STEPS) + len(fine)),
                                                 np.full(len(quartile), APERTURE_LEVELS[1]),
                                                 np.full(len(quartile), APERTURE_LEVELS[2])]),
        "slicer_aperture_decision": np.concatenate([coarse, groups[0][1:], groups[1][1:], groups[2][1:]]),
        "slicer_resolve_time": np.array(resolve),
        "slicer_resolve_input": np.array([1e-3, 10e-3]),
        "slicer_noise_density": density,
    }


def ramp_flip(sampled, decided, first):
    """The bracket (lower, upper) of input values about the first place where a ramp's decisions leave `first`.

    The decisions must start at `first` and end at the other value. Between, a slicer whose decision moves its own
    threshold may toggle for a few steps; the first change is the threshold after a run of `first`."""
    decided = np.asarray(decided)
    if len(decided) < 2 or decided[0] != first or decided[-1] == first:
        return None
    index = int(np.argmax(decided != first))
    return tuple(sorted((float(sampled[index - 1]), float(sampled[index]))))


def trim_ramps(folder, name, title, header, netlist, vdd, common, waveform, ramps, cpu, centred=False):
    """Each trim code's slicer on its own ramp of input values, up then down; the input values at each edge and
    the decisions. With centred the ramps are taken about the threshold that each slicer's trim ladders give."""
    count = len(ramps[0])
    clock, edges = pulse_clock(waveform, count + 1, 60e-12, vdd)
    sources = {str(index): (cycle_input(edges, [(-30e-12, ramp[0], ramp[0])] + [(-30e-12, value, value)
                                                                               for value in ramp]), code)
               for index, (code, ramp) in enumerate(zip(TRIM_CODES, ramps))}
    deck = slicer_deck(title, header, netlist, clock, common, sources, edges[-1] + 110e-12, f"{name}.txt",
                       step=TRIM_STEP)
    if centred:
        centring = ["op"]
        for index in range(len(TRIM_CODES)):
            centring += [f"let centre{index} = v(xslicer{index}.dacn)-v(xslicer{index}.dacp)",
                         f"alter @vcentre{index}[dc] = $&centre{index}"]
            deck = deck.replace(f"Vdifference{index} difference{index} 0 pwl(",
                                f"Vcentre{index} difference{index} ramp{index} dc 0\n"
                                f"Vdifference{index} ramp{index} 0 pwl(")
        deck = deck.replace("set num_threads=1\nrun", "set num_threads=1\n" + "\n".join(centring) + "\nrun")
    run_deck(folder, name, deck, cpu)
    time, values = read_decisions(folder, f"{name}.txt", len(TRIM_CODES), edges, vdd)
    sampled = [np.interp(edges[1:], time, values[:, 2 * index + 1]) for index in range(len(TRIM_CODES))]
    decided = [decisions_at(time, values[:, 2 * index], edges[1:] + 100e-12, vdd)
               for index in range(len(TRIM_CODES))]
    return sampled, decided


def ramp_edges(code, values, decisions, half, stage):
    """The brackets of the rising edge on a ramp's first half and the falling edge on its second half."""
    rising = ramp_flip(values[:half], decisions[:half], 0)
    falling = ramp_flip(values[half:], decisions[half:], 1)
    if rising is None or falling is None:
        raise MeasurementError(f"the {stage} trim ramps at code {code} gave {np.asarray(decisions).tolist()} for "
                               f"{np.round(1e3 * np.asarray(values), 1).tolist()} mV")
    return rising, falling


def measure_trim(folder, header, netlist, vdd, common, waveform, cpu):
    """Rising and falling thresholds of a slicer at each trim code; returns their means and differences.

    A coarse ramp up and down about the threshold that the ladders give brackets each edge, as the estimate is off
    by up to a sixth at the slow corners; a fine ramp then crosses each bracket in its own direction. At high trim
    codes the threshold moves by a few mV while the ramps run, as the trim ladder's held gates settle from the
    operating point under the clock (about 40 cycles at ff_cold), so the falling edge needs its own bracket and the
    difference of the two edges is mostly that settling, not a hysteresis of the decision."""
    coarse = np.linspace(-TRIM_SPAN, TRIM_SPAN, TRIM_COARSE_STEPS)
    ramp = np.concatenate([coarse, coarse[::-1]])
    sampled, decided = trim_ramps(folder, "trim_coarse", "Kauri slicer trim, coarse", header, netlist, vdd, common,
                                  waveform, [ramp] * len(TRIM_CODES), cpu, centred=True)
    fine = []
    for code, values, decisions in zip(TRIM_CODES, sampled, decided):
        rising, falling = ramp_edges(code, values, decisions, TRIM_COARSE_STEPS, "coarse")
        fine.append(np.concatenate([np.linspace(rising[0] - TRIM_MARGIN, rising[1] + TRIM_MARGIN, TRIM_FINE_STEPS),
                                    np.linspace(falling[1] + TRIM_MARGIN, falling[0] - TRIM_MARGIN,
                                                TRIM_FINE_STEPS)]))

    sampled, decided = trim_ramps(folder, "trim", "Kauri slicer trim, fine", header, netlist, vdd, common, waveform,
                                  fine, cpu)
    thresholds, hysteresis = [], []
    for code, values, decisions in zip(TRIM_CODES, sampled, decided):
        rising, falling = ramp_edges(code, values, decisions, TRIM_FINE_STEPS, "fine")
        thresholds.append((sum(rising) + sum(falling)) / 4)
        hysteresis.append((sum(rising) - sum(falling)) / 2)
    return np.array(thresholds), np.array(hysteresis)


def noise_deck(header, netlist, common, vdd):
    """Input-referred noise of one slicer input device at the start of a decision."""
    device = next((line for line in subckt_body(netlist, "slicer") if line.lower().startswith("ninputp")), None)
    if device is None:
        raise MeasurementError("the slicer has no device Ninputp")
    words = device.split()
    parameters = " ".join(words[6:])
    return "\n".join([
        preamble("Kauri slicer input noise", header, netlist, parents=False),
        f"Vgate gate 0 dc {common:.6g} ac 1",
        f"Vdrain supply 0 dc {vdd / 2:.6g}",
        "Vsense supply drain 0",
        f"Ninput drain gate 0 0 {words[5]} {parameters}",
        "Fcopy 0 out Vsense 1",
        "Rcopy out 0 1 noisy=0",
        ".control", "set num_threads=1",
        "noise v(out) vgate lin 2 10e9 10.1e9",
        "setplot previous",
        "let density = inoise_spectrum[0]",
        'echo "slicer_noise_density = $&density"',
        ".endc",
        ".end",
    ]) + "\n"


def decisions_at(time, signals, moments, vdd):
    """The logic level of each signal (a row each, or one signal) at the moments."""
    signals = np.atleast_2d(signals)
    levels = np.array([np.interp(moments, time, signal) for signal in signals]) > vdd / 2
    return levels.astype(int) if len(signals) > 1 else levels[0].astype(int)


# Data path in transient

def datapath_deck(header, netlist, bits, start, dac_code, stop):
    """The front end in transient with the lane's photocurrent levels and clocked slicers."""
    pattern = " ".join(f"{t:.6e} {i:.4e}" for t, i in photocurrent_points(bits, start))
    text = preamble("Kauri data path", header, netlist)
    text += f".param code={DATAPATH_CODE} iphoto=50u dac={dac_code}\n"
    text += front_end_circuit(netlist, clocked=True).replace("{pattern}", pattern)
    middle = la_middle_nets()
    control = [*probe_lines(), *retried(f"tran {DATAPATH_STEP:.3g} {stop:.4e} 0 {DATAPATH_STEP:.3g}", "datapath"),
               f"wrdata datapath.txt v(slicep)-v(slicen) v(lainp)-v(lainn) v(xla.{middle[0]})-v(xla.{middle[1]})"]
    text += ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text


def measure_datapath(folder, header, netlist, dac_code, cpu):
    bits = np.array(prbs7(DATAPATH_BITS))
    start = 0.4e-9
    stop = start + DATAPATH_BITS * UI + 0.1e-9
    run_deck(folder, "datapath", datapath_deck(header, netlist, bits, start, dac_code, stop), cpu)
    time, values = read_columns(os.path.join(folder, "datapath.txt"), 3, rows=200)
    if time[-1] < stop * 0.999:
        raise MeasurementError("the data path's transient stopped early")
    return {"datapath_code": DATAPATH_CODE, "datapath_bits": bits, "datapath_start": start,
            "datapath_mean_dac": float(dac_code), "datapath_time": time, "datapath_output": values[:, 0],
            "datapath_input": values[:, 1], "datapath_middle": values[:, 2]}


# Entry

def loaded_header(folder, header, wireload):
    """A header that adds the wire-load factor to the corner's, for every block deck."""
    if not wireload > 0:
        raise MeasurementError(f"wire-load factor {wireload} is not positive")
    path = os.path.join(folder, "loads.spice")
    with open(path, "w") as handle:
        handle.write(f"* corner header and wire-load factor\n.include {header}\n.param wireload={wireload:g}\n")
    return path


def measure_blocks(folder, header, netlist, vdd, wireload=1.0):
    """Run every block deck at the corner of the header, with every wire load times the factor, and return the
    data."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasurementError(f"missing {path}")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasurementError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    os.makedirs(folder, exist_ok=True)
    header = loaded_header(folder, header, wireload)
    cpu = {}
    data = {"vdd": float(vdd)}
    data.update(measure_front_end(folder, header, netlist, cpu))
    clock, waveform = measure_clock(folder, header, netlist, vdd, cpu)
    data.update(clock)
    data.update(measure_slicer(folder, header, netlist, vdd, data["la_output_common"], waveform, cpu))
    dac_code = int(np.argmin(np.abs(data["meandac_current"] - 150e-6)))
    data.update(measure_chain_noise(folder, header, netlist, dac_code, cpu))
    data.update(measure_datapath(folder, header, netlist, dac_code, cpu))
    measurements = Measurements(cpu_seconds=cpu, **data)
    measurements.check()
    print(f"measure: {sum(cpu.values()):.1f} CPU seconds in ngspice, "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()), file=sys.stderr)
    return measurements
