"""Checks of a trained model lane: its own errors over many bits, and its CTLE code against the model's best."""
import numpy as np

# Bits of each slicer that a trained lane must carry with no error: 50 windows of 2048, so that a lane at 1e-4
# shows about 10 errors a slicer and passes with a chance of about 5e-5
ERROR_FREE_WINDOWS = 50
WINDOW_BITS = 2048
# Windows a fresh model runs before it counts, past the tail of its slowest fitted poles
SETTLE_WINDOWS = 16
# The target error rate of the CTLE ranking, and how far the kept code may lie from the model's best there
TARGET_RATE = 1e-12
CODE_TOLERANCE = 1


def lane_errors(parameters, codes, conditions, windows=ERROR_FREE_WINDOWS, seed=301, noise=None):
    """Each slicer's errors in the model's own noisy words at the codes, over the windows after settling, and the
    bits of each slicer counted. noise, if given, sets the model's noise as LaneModel.set_noise takes it."""
    import training
    model = training.model_for(parameters, codes, conditions, seed=seed)
    if noise:
        model.set_noise(**noise)
    for _ in range(SETTLE_WINDOWS):
        training.model_window_errors(model)
    errors = np.zeros(2, dtype=int)
    for _ in range(windows):
        errors += training.model_window_errors(model)
    return [int(value) for value in errors], windows * WINDOW_BITS


def error_failure(errors, bits):
    """A failure message if either slicer erred, else None."""
    if max(errors) > 0:
        return (f"the trained lane erred {errors[0]} times in slicer E and {errors[1]} in slicer O in {bits} bits "
                f"each")
    return None


def code_failure(kept, openings, tolerance=CODE_TOLERANCE):
    """A failure message if the kept CTLE code lies more than tolerance codes from the code of widest opening."""
    openings = np.asarray(openings, dtype=float)
    if len(openings) != 16 or np.isnan(openings).any():
        raise ValueError(f"the openings at the 16 codes read {openings}")
    best = int(np.argmax(openings))
    if abs(int(kept) - best) > tolerance:
        return (f"kept CTLE code {kept} lies {abs(int(kept) - best)} codes from code {best}, the widest at "
                f"{TARGET_RATE:g} ({openings[kept]:.2f} against {openings[best]:.2f} mV)")
    return None


def code_figures(parameters, codes, swing_uapp):
    """The model's openings at the target rate at each code, the best code and the kept one."""
    from model.eye import code_openings
    openings = code_openings(parameters, codes, swing_uapp=swing_uapp, rate=TARGET_RATE)
    return openings, {"kept_ctle": int(codes["ctle"]), "best_ctle_at_1e-12": int(np.argmax(openings)),
                      "openings_at_1e-12_mv": [round(float(value), 2) for value in openings]}
