"""Lane model at one corner."""
import argparse
import json
import os
import re
import resource
import sys

import numpy as np

from model.eye import (PAYLOAD_BITS, PREAMBLE_BITS, ber_estimate, chain_noise_rms, code_openings, eye_figures,
                       flatness, flatness_pp, lane_eye, noise_shares, sensitivity_uapp)
from model.fit import fit_parameters
from model.measure import MeasurementError, Measurements, measure_blocks
from model.rational import FitError

SPEC_NOISE = 1.5e-6
NOISE_BANDWIDTH = 12e9
BER_SWING_UAPP = 100.0
ROW_SWING_UAPP = 200.0
TARGET_RATE = 1e-12
JITTER = 1e-12
CODE_NAMES = ["ctle", "meandac", "offset", "autozero", "trim_even", "trim_odd", "delay"]


def corner_vdd(header):
    """The supply that a corner header sets."""
    with open(header) as handle:
        found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{header} sets vdd {len(found)} times")
    return float(found[0])


def lane_figures(folder):
    """Figures that a transistor lane run printed into its folder's command log, if there are any."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return {}
    with open(path) as handle:
        return {name: float(value) for name, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$", handle.read(), re.MULTILINE)}


def lane_centre(folder):
    """The transistor eye's height and centre phase from the profile the lane wrote."""
    profile = np.loadtxt(os.path.join(folder, "lane_eye.txt"), ndmin=2)
    height, _, _, centre_phase = eye_figures(profile[:, 0], profile[:, 1], profile[:, 2])
    return height, centre_phase


def flat_density(level):
    """A one-sided current noise density white to 12 GHz with the given rms."""
    density = level / np.sqrt(NOISE_BANDWIDTH)
    return lambda frequency: np.where(np.asarray(frequency) <= NOISE_BANDWIDTH, density, 0.0)


def measured_density(parameters):
    """The TIA's measured input noise density, zero past its last frequency."""
    return lambda frequency: np.interp(frequency, parameters.tia_noise_frequency, parameters.tia_noise_density,
                                       right=0.0)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def chain_figures(parameters, codes):
    """Figures of the whole chain's measured noise at the codes: BER estimates (-log10) at 200 and 100 uApp with
    1 ps rms jitter, the swing that reaches 1e-12, the flatness, the noise at the LA's input and each stage's share,
    and how far the CTLE code lies from the one whose statistical eye at 1e-12 opens most."""
    code = codes["ctle"]
    figures = {
        "ber_at_200uapp": -ber_estimate(parameters, codes, ROW_SWING_UAPP, jitter=JITTER),
        "ber_at_100uapp_chain": -ber_estimate(parameters, codes, BER_SWING_UAPP, jitter=JITTER),
        "sensitivity_uapp": sensitivity_uapp(parameters, codes, TARGET_RATE, JITTER),
        "flatness_pp_db": flatness_pp(parameters, code),
        "chain_noise_mv": chain_noise_rms(parameters, code) * 1e3,
    }
    for stage, value in noise_shares(parameters, code).items():
        figures[f"noise_share_{stage}_mv"] = value * 1e3
    openings = code_openings(parameters, codes, ROW_SWING_UAPP, TARGET_RATE, JITTER)
    best = int(np.argmax(openings))
    figures.update({"ctle_best_code": best, "ctle_opening_kept_mv": openings[code],
                    "ctle_opening_best_mv": openings[best], "ctle_code_distance": abs(code - best)})
    return figures, openings


def main():
    parser = argparse.ArgumentParser(description="Measure, fit and run the lane model at one corner.")
    parser.add_argument("folder", help="a signoff run folder holding header.spice and cells.spice")
    parser.add_argument("--codes", help="a JSON file of codes; default: the folder's lane_codes.json")
    parser.add_argument("--out", help="folder for the block decks; default: FOLDER/model")
    parser.add_argument("--measurements", help="reuse measurements saved by an earlier run instead of ngspice")
    arguments = parser.parse_args()

    folder = os.path.abspath(arguments.folder)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    out = os.path.abspath(arguments.out or os.path.join(folder, "model"))
    os.makedirs(out, exist_ok=True)
    try:
        vdd = corner_vdd(header)
        if arguments.measurements:
            measurements = Measurements.from_npz(arguments.measurements)
        else:
            # outside signoff, take ngspice's device models from the run folder's own init file
            if "SPICE_USERINIT_DIR" not in os.environ:
                spice = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice")
                os.environ["SPICE_USERINIT_DIR"] = spice
            print(f"run: measuring the blocks of {folder}", file=sys.stderr)
            measurements = measure_blocks(out, header, netlist, vdd)
            measurements.to_npz(os.path.join(out, "measurements.npz"))
        print("run: fitting", file=sys.stderr)
        parameters = fit_parameters(measurements)
        parameters.to_json(os.path.join(out, "parameters.json"))
        with open(arguments.codes or os.path.join(folder, "lane_codes.json")) as handle:
            codes = {name: int(value) for name, value in json.load(handle).items() if name in CODE_NAMES}
    except (MeasurementError, FitError, OSError, ValueError) as error:
        sys.exit(f"run: {error}")
    print(f"run: codes {codes}", file=sys.stderr)

    # measurement and fits
    print_figure("measure_cpu_s", sum(measurements.cpu_seconds.values()))
    for name, residual in parameters.notes["residuals"].items():
        print_figure(f"fit_{name}_residual_pct", 100 * residual)
    print_figure("datapath_rms_error_mv", parameters.notes["datapath_rms_error_mv"])
    print_figure("delay_correction_ps", parameters.delay_correction * 1e12)
    print_figure("tia_noise_ua_rms", parameters.tia_noise_rms * 1e6)
    print_figure("meandac_lsb_ua", parameters.meandac_lsb * 1e6)
    print_figure("offset_lsb_mv", parameters.offset_lsb * 1e3)
    print_figure("autozero_leak_pct", parameters.autozero_leak * 100)
    print_figure("trim_lsb_mv", parameters.trim_lsb * 1e3)
    for code, value in parameters.notes["slicer_hysteresis_mv"].items():
        print_figure(f"slicer_rising_less_falling_code{'m' if int(code) < 0 else ''}{abs(int(code))}_mv", value)
    print_figure("slicer_offset_mv", parameters.slicer_offset * 1e3)
    print_figure("aperture_ps", parameters.aperture * 1e12)
    print_figure("aperture_width_ps", parameters.aperture_width * 1e12)
    print_figure("slicer_noise_mv", parameters.slicer_noise * 1e3)
    print_figure("slicer_resolve_1mv_ps", parameters.resolve_time * 1e12)
    print_figure("clock_step_ps", (parameters.clock_rise[-1] - parameters.clock_rise[0])
                 / (parameters.clock_code[-1] - parameters.clock_code[0]) * 1e12)

    # the model at the codes
    print("run: the model's eye", file=sys.stderr)
    figures, profile, _ = lane_eye(parameters, codes, first=PREAMBLE_BITS, last=PREAMBLE_BITS + PAYLOAD_BITS)
    for name, value in figures.items():
        print_figure(f"model_{name}", value)
    ripple, _, _ = flatness(parameters, codes["ctle"])
    print_figure("model_flatness_db", ripple)

    print("run: BER estimates", file=sys.stderr)
    print_figure("model_ber_exponent_100ua", -ber_estimate(parameters, codes, BER_SWING_UAPP,
                                                           flat_density(SPEC_NOISE), JITTER))
    print_figure("model_ber_exponent_100ua_measured_noise",
                 -ber_estimate(parameters, codes, BER_SWING_UAPP, measured_density(parameters), JITTER))
    print("run: the whole chain's noise", file=sys.stderr)
    figures, openings = chain_figures(parameters, codes)
    for name, value in figures.items():
        print_figure(name, value)
    print("run: openings at 1e-12 by CTLE code, mV: " + ", ".join(f"{value:.1f}" for value in openings),
          file=sys.stderr)

    # the transistor lane, where the folder holds one
    lane = lane_figures(folder)
    if "eye_height_mv" in lane and os.path.isfile(os.path.join(folder, "lane_eye.txt")):
        _, centre_phase = lane_centre(folder)
        model_centre = eye_figures(*profile)[3]
        print_figure("lane_eye_height_mv", lane["eye_height_mv"])
        print_figure("model_eye_error_pct", 100 * (figures["eye_height_mv"] / lane["eye_height_mv"] - 1))
        print_figure("model_centre_less_lane_centre_ui", (model_centre - centre_phase) / 6.25e-11)
        if "sampling_offset_ui" in lane:
            print_figure("lane_sampling_offset_ui", lane["sampling_offset_ui"])
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("model_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    main()
