"""Model parameters from block measurements."""
import sys

import numpy as np
from scipy.optimize import minimize_scalar

from model.measure import MeasurementError
from model.parameters import Curve, Parameters
from model.rational import FitError, fit_rational

ORDERS = {"detector": 4, "tia": 6, "ctle": 8, "la": 4, "limiting": 6}
DELAY_LIMITS = {"detector": 2e-12, "tia": 10e-12, "ctle": 10e-12, "la": 5e-12}
LARGEST_RESIDUAL = 0.01
# Noise bandwidth of a rectangular aperture of length w is 1 / (2 w); its interquartile range is w / 2.
NOISE_BANDWIDTH_PER_IQR = 0.25


def normalised(model):
    """A fit scaled to unit gain at DC, for a stage whose gain its static curve carries."""
    gain = model.dc_gain()
    if gain <= 0:
        raise FitError(f"{model.name}: the DC gain {gain:.4g} is not positive")
    return model.scaled(1.0 / gain)


def flip_point(steps, decisions, first=1):
    """Midpoint between the last step that gave `first` and the first that did not; the decisions must flip once."""
    decisions = np.asarray(decisions)
    changes = np.nonzero(np.diff(decisions) != 0)[0]
    if len(changes) != 1 or decisions[0] != first:
        raise FitError(f"the aperture decisions {decisions.tolist()} do not flip once from {first}")
    return float((steps[changes[0]] + steps[changes[0] + 1]) / 2)


def aperture_figures(measurements):
    """Median and interquartile range of the slicer's sampling window, from where the step decisions flip."""
    steps = measurements.slicer_aperture_step
    levels = measurements.slicer_aperture_level
    decisions = measurements.slicer_aperture_decision
    if not (len(steps) == len(levels) == len(decisions)):
        raise MeasurementError("the aperture steps, levels and decisions differ in length")
    zero = levels == 0
    # the fine steps follow the coarse ones at level zero; take the last group that is sorted
    median_steps = steps[zero]
    median_decisions = decisions[zero]
    restart = np.nonzero(np.diff(median_steps) < 0)[0]
    start = restart[-1] + 1 if len(restart) else 0
    median = flip_point(median_steps[start:], median_decisions[start:])
    high = levels > 0
    low = levels < 0
    # a step up to level + A needs only a quarter of the window after it, so it flips at the third quartile
    third = flip_point(steps[high], decisions[high])
    first = flip_point(steps[low], decisions[low])
    width = third - first
    if width <= 0:
        raise FitError(f"the aperture's quartiles are in the wrong order: {first:.3g} s and {third:.3g} s")
    return median, width


def unwrap_delay(codes, phases, period):
    """Edge phases over the delay code made continuous, as delays that grow with the code."""
    order = np.argsort(codes)
    delays = np.array(phases, dtype=float)[order]
    for index in range(1, len(delays)):
        while delays[index] < delays[index - 1]:
            delays[index] += period
    return np.array(codes)[order], delays


def lost_periods(codes, first_rises, delays, period):
    """Bench clock periods that pass before CK's first edge, as the clock path starts from its operating point.

    Every code must lose the same whole number: its first edge lies that many periods after its settled delay."""
    counts = (np.asarray(first_rises) - np.asarray(delays)) / period
    whole = np.round(counts)
    if np.any(np.abs(counts - whole) > 0.1) or len(set(whole.tolist())) != 1:
        raise FitError(f"the clock path's first edges lose {np.round(counts, 2).tolist()} periods at codes "
                       f"{list(codes)}, not one whole number")
    return int(whole[0])


def stage_curves(measurements):
    """The LA's two static curves: input to the middle nets, and middle nets to the output."""
    order = np.argsort(measurements.la_sweep_input)
    x = measurements.la_sweep_input[order]
    middle = measurements.la_sweep_middle[order]
    output = measurements.la_sweep_output[order]
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("the LA's input sweep repeats a value")
    # the second curve over the middle's monotonic range about zero, from its lowest to its highest value
    low = int(np.argmin(middle))
    high = int(np.argmax(middle))
    if high <= low:
        raise MeasurementError("the LA's middle nets do not rise with its input")
    segment = slice(low, high + 1)
    second_x = middle[segment]
    second_y = output[segment]
    if np.any(np.diff(second_x) <= 0):
        keep = np.concatenate([[True], np.diff(second_x) > 0])
        second_x, second_y = second_x[keep], second_y[keep]
    return Curve(x, middle), Curve(second_x, second_y)


def limiting_dynamics(measurements, second_curve, taps=64, top=40e9):
    """Dynamics of the LA's second stage in limiting, from the data path transient, normalised to unit DC gain.

    In limiting the output pair of the second stage overshoots and rings, which its small-signal response does
    not show, so a Hammerstein stage with the AC fit misses the dips that set the eye. The filter after the static
    curve is found by least squares as a smooth FIR from g2(middle) to the output, and its response up to top is
    fitted by a rational function with a delay."""
    step = 6.25e-11 / 32
    time = np.arange(measurements.datapath_start, measurements.datapath_time[-1], step)
    drive = second_curve(np.interp(time, measurements.datapath_time, measurements.datapath_middle))
    target = np.interp(time, measurements.datapath_time, measurements.datapath_output)
    if len(time) < 4 * taps:
        raise MeasurementError("the data path transient is too short to identify the LA's limiting")
    rows = np.array([drive[np.maximum(n - np.arange(taps), 0)] for n in range(taps, len(time))])
    smooth = np.diff(np.eye(taps), 2, axis=0) * np.max(np.abs(drive))
    system = np.vstack([rows, smooth])
    taps_values = np.linalg.lstsq(system, np.concatenate([target[taps:], np.zeros(len(smooth))]), rcond=None)[0]
    gain = float(np.sum(taps_values))
    if not 0.5 < gain < 2.0:
        raise FitError(f"the LA's limiting dynamics have a DC gain of {gain:.3g}, far from the static curve's")
    frequency = np.logspace(6, np.log10(top), 100)
    response = np.exp(-2j * np.pi * np.outer(frequency, np.arange(taps)) * step) @ taps_values / gain
    # the ringing in limiting takes two more poles than the small-signal stage; with doubled wire load at ss_cold
    # four poles left 5.06 % rms
    model = fit_rational(frequency, response, ORDERS["limiting"], "la_second_limiting", DELAY_LIMITS["tia"],
                         largest=5 * LARGEST_RESIDUAL)

    # the rational filter in the time domain against the transistors
    from model.lane import section, settle, filter_step

    part = section(model, step)
    settle(part, drive[0])
    output = np.array([filter_step(part, value) for value in drive])
    output = np.interp(time, time + model.delay, output)
    error = float(np.sqrt(np.mean((output - target)[taps:] ** 2)))
    print(f"fit la_second_limiting: {1e3 * error:.2f} mV rms against the data path transient", file=sys.stderr)
    return model, error


def linear_fit(x, y):
    """Slope, intercept and the largest deviation from the line."""
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(y - (slope * x + intercept))))


def trim_line(codes, thresholds):
    """Slicer threshold against trim code as threshold = offset - code * lsb: the step from the end codes, the offset
    at code 0 between its neighbours, and the largest deviation of a measured code from the line."""
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    thresholds = np.asarray(thresholds, dtype=float)[order]
    if len(codes) < 2 or codes[0] > 0 or codes[-1] < 0:
        raise FitError(f"the trim codes {codes.tolist()} do not reach both sides of code 0")
    lsb = float((thresholds[0] - thresholds[-1]) / (codes[-1] - codes[0]))
    if lsb <= 0:
        raise FitError(f"a higher trim code raises the slicer's threshold ({lsb:.3g} V a step)")
    offset = float(np.interp(0.0, codes, thresholds))
    worst = float(np.max(np.abs(thresholds - (offset - codes * lsb))))
    return lsb, offset, worst


def fit_parameters(measurements, calibrate=True):
    """Fit every block and take every figure the model needs; prints each fit's residual on stderr."""
    measurements.check()
    frequency = measurements.frequency
    fits = {}

    def fit(name, response, kind):
        model = fit_rational(frequency, response, ORDERS[kind], name, DELAY_LIMITS[kind], largest=LARGEST_RESIDUAL)
        fits[name] = model
        return model

    detector = fit("detector", measurements.detector_response, "detector")
    tia = [fit(f"tia_{mean * 1e6:.0f}ua", response, "tia")
           for mean, response in zip(measurements.tia_mean, measurements.tia_response)]
    ctle = [fit(f"ctle_code{code}", response, "ctle") for code, response in enumerate(measurements.ctle_response)]
    la_first = fit("la_first", measurements.la_first_response, "la")
    la_second = fit("la_second", measurements.la_second_response, "la")
    first_curve, second_curve = stage_curves(measurements)
    la_second_limiting, limiting_error = limiting_dynamics(measurements, second_curve)

    # the static curves carry the stages' gains; compare them with the AC gains
    notes = {}
    for name, model, table in (("la_first", la_first, first_curve), ("la_second", la_second, second_curve)):
        centre = float(np.interp(0.0, measurements.la_sweep_input, measurements.la_sweep_middle)) \
            if name == "la_second" else 0.0
        notes[f"{name}_gain_ratio"] = table.slope_at(centre) / model.dc_gain()
    la_first = normalised(la_first)
    la_second = normalised(la_second)

    # mean DAC and offset DAC
    codes = np.arange(len(measurements.meandac_current))
    meandac_lsb, meandac_zero, meandac_worst = linear_fit(codes, measurements.meandac_current)
    notes["meandac_worst_lsb"] = meandac_worst / meandac_lsb
    if len(measurements.offset_code) == 0:
        raise MeasurementError("the offset DAC was not measured")
    central = np.abs(measurements.offset_code) <= 64
    offset_lsb, _, _ = linear_fit(measurements.offset_code[central], measurements.offset_voltage[central])
    if offset_lsb <= 0 or meandac_lsb <= 0:
        raise FitError(f"a DAC steps the wrong way: mean DAC {meandac_lsb:.3g} A, offset DAC {offset_lsb:.3g} V")
    if not 0.0 <= measurements.autozero_leak < 1.0:
        raise FitError(f"the autozero switch leaves {measurements.autozero_leak:.3g} of CTLE1's output")

    # slicer
    trim_lsb, slicer_offset, trim_worst = trim_line(measurements.slicer_trim_code,
                                                    measurements.slicer_trim_threshold)
    notes["trim_linearity_mv"] = trim_worst * 1e3
    hysteresis = np.asarray(measurements.slicer_hysteresis)
    notes["slicer_hysteresis_mv"] = {int(code): float(value * 1e3)
                                     for code, value in zip(measurements.slicer_trim_code, hysteresis)}
    aperture, aperture_width = aperture_figures(measurements)
    slicer_noise = float(np.sqrt(2 * measurements.slicer_noise_density ** 2 * NOISE_BANDWIDTH_PER_IQR
                                 / aperture_width))
    resolve_small, resolve_large = measurements.slicer_resolve_time
    small, large = measurements.slicer_resolve_input
    resolve_tau = float((resolve_small - resolve_large) / np.log(large / small))
    if resolve_tau <= 0:
        raise FitError("the slicer resolves its small input faster than its large one")

    # clock path
    clock_code, clock_rise = unwrap_delay(measurements.clock_code, measurements.clock_rise, 125e-12)
    _, complement = unwrap_delay(measurements.clock_code, measurements.clock_complement_rise, 125e-12)
    order = np.argsort(measurements.clock_code)
    clock_lost = lost_periods(clock_code, measurements.clock_first_rise[order], clock_rise, 125e-12)
    if len(clock_code) >= 3:
        line = np.polyval(np.polyfit(clock_code, clock_rise, 1), clock_code)
        notes["clock_linearity_ps"] = float(np.max(np.abs(line - clock_rise)) * 1e12)

    parameters = Parameters(
        vdd=measurements.vdd, detector=detector, tia=tia, tia_mean=np.array(measurements.tia_mean),
        tia_noise_frequency=measurements.tia_noise_frequency, tia_noise_density=measurements.tia_noise_density,
        tia_noise_rms=float(measurements.tia_noise_rms), ctle=ctle,
        noise_code=np.array(measurements.chain_noise_code), noise_frequency=measurements.chain_noise_frequency,
        noise_stages=[str(stage) for stage in measurements.chain_noise_stages],
        noise_stage_density=np.array(measurements.chain_noise_stage_density), la_first=la_first, la_second=la_second,
        la_second_limiting=la_second_limiting, la_first_curve=first_curve, la_second_curve=second_curve,
        meandac_current=np.array(measurements.meandac_current), meandac_lsb=meandac_lsb, meandac_zero=meandac_zero,
        offset_code=np.array(measurements.offset_code), offset_voltage=np.array(measurements.offset_voltage),
        offset_lsb=offset_lsb, autozero_leak=float(measurements.autozero_leak), trim_lsb=trim_lsb,
        slicer_offset=slicer_offset, slicer_hysteresis=float(hysteresis[np.argmax(np.abs(hysteresis))]),
        aperture=aperture, aperture_width=aperture_width, slicer_noise=slicer_noise,
        resolve_time=float(resolve_small), resolve_tau=resolve_tau,
        clock_code=clock_code, clock_rise=clock_rise, clock_complement_rise=complement, clock_lost=clock_lost,
        notes=notes)
    parameters.notes["residuals"] = {name: model.rms_error for name, model in fits.items()}
    parameters.notes["residuals"]["la_second_limiting"] = la_second_limiting.rms_error
    parameters.notes["la_second_limiting_rms_mv"] = limiting_error * 1e3
    if calibrate:
        parameters.delay_correction, error = data_path_correction(parameters, measurements)
        parameters.notes["datapath_rms_error_mv"] = error * 1e3
    return parameters


def data_path_correction(parameters, measurements):
    """Delay to add so that the model's slicer input lines up with the transistors' in the data path transient,
    and the rms difference that remains."""
    from model.lane import LaneModel

    model = LaneModel(parameters)
    model.set_codes(meandac=int(measurements.datapath_mean_dac), ctle=int(measurements.datapath_code), offset=0)
    model.set_input(mean_ua=150.0, swing_uapp=200.0, data_phase_ui=(measurements.datapath_start - 0.4e-9) / 6.25e-11)
    time = measurements.datapath_time
    stop = time[-1]
    # the transient's photocurrent holds its last bit to the end
    bits = np.concatenate([measurements.datapath_bits, np.repeat(measurements.datapath_bits[-1:], 32)])
    moments, values = model.waveform(bits, stop)
    # compare from ten bits after the data start, where both have left the idle level
    window = (time > measurements.datapath_start + 10 * 6.25e-11) & (time < stop - 30e-12)
    if window.sum() < 100:
        raise MeasurementError("the data path transient is too short to compare")
    target = measurements.datapath_output[window]

    def difference(shift):
        shifted = np.interp(time[window] - shift, moments, values)
        return float(np.sqrt(np.mean((shifted - target) ** 2)))

    result = minimize_scalar(difference, bounds=(-30e-12, 30e-12), method="bounded", options={"xatol": 1e-14})
    shift = float(result.x)
    if abs(shift) > 29e-12:
        raise FitError(f"the model and the data path transient differ by more than 30 ps ({shift * 1e12:.1f} ps)")
    print(f"fit datapath: delay correction {shift * 1e12:.2f} ps, rms difference {result.fun * 1e3:.2f} mV",
          file=sys.stderr)
    return shift, float(result.fun)
