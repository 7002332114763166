"""Rational transfer functions with a delay."""
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar


class FitError(Exception):
    """A fit that cannot describe its data."""


@dataclass
class Rational:
    """H(s) = (direct + sum residues / (s - poles)) exp(-s delay), poles in rad/s, delay in s.

    A complex pole stands for its conjugate pair: only the one with the positive imaginary part is kept.
    """
    poles: np.ndarray
    residues: np.ndarray
    direct: float = 0.0
    delay: float = 0.0
    name: str = ""
    rms_error: float = field(default=float("nan"))
    max_error: float = field(default=float("nan"))

    def response(self, frequency):
        """H(j 2 pi f) at each frequency in Hz."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        total = np.full(s.shape, self.direct, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            total += residue / (s - pole)
            if pole.imag != 0:
                total += np.conj(residue) / (s - np.conj(pole))
        return total * np.exp(-s * self.delay)

    def dc_gain(self):
        """H(0)."""
        return float(np.real(self.response(np.array([0.0]))[0]))

    def scaled(self, factor):
        """The same function times a constant."""
        return Rational(self.poles.copy(), self.residues * factor, self.direct * factor, self.delay, self.name,
                        self.rms_error, self.max_error)

    def discrete(self, step):
        """First-order-hold discretisation of each partial fraction, for an input linear between samples.

        Each pole p with residue r has a state x[n] = a x[n-1] + b0 u[n-1] + b1 u[n], and the output is
        y[n] = d u[n] + sum of Re(c x[n]), where c is r for a real pole and 2 r for a pair. The delay is left out.
        """
        a = np.exp(self.poles * step)
        product = self.poles * step
        small = np.abs(product) < 1e-4
        safe = np.where(small, 1.0, product)
        # integrals of exp(p (T - t)) over the step, flat and rising with t / T
        flat = np.where(small, step * (1 + product / 2 + product ** 2 / 6), np.expm1(safe) / safe * step)
        rising = np.where(small, step * (0.5 + product / 6 + product ** 2 / 24),
                          step * (np.expm1(safe) - safe) / safe ** 2)
        weight = np.where(self.poles.imag != 0, 2.0, 1.0) * self.residues
        return a, flat - rising, rising, weight, float(self.direct)

    def to_dict(self):
        return {"poles_real": self.poles.real.tolist(), "poles_imag": self.poles.imag.tolist(),
                "residues_real": self.residues.real.tolist(), "residues_imag": self.residues.imag.tolist(),
                "direct": float(self.direct), "delay": float(self.delay), "name": self.name,
                "rms_error": float(self.rms_error), "max_error": float(self.max_error)}

    @classmethod
    def from_dict(cls, data):
        poles = np.array(data["poles_real"]) + 1j * np.array(data["poles_imag"])
        residues = np.array(data["residues_real"]) + 1j * np.array(data["residues_imag"])
        return cls(poles, residues, data["direct"], data["delay"], data.get("name", ""),
                   data.get("rms_error", float("nan")), data.get("max_error", float("nan")))


# Vector fitting

def starting_poles(frequency, order):
    """Complex pairs spread over the band on a log scale, one real pole if the order is odd."""
    low = max(frequency[frequency > 0].min(), 1.0)
    high = frequency.max()
    pairs = order // 2
    poles = []
    if pairs:
        for beta in 2 * np.pi * np.logspace(np.log10(low), np.log10(high), pairs):
            poles.append(complex(-beta / 100, beta))
    if order % 2:
        poles.append(complex(-2 * np.pi * np.sqrt(low * high), 0.0))
    return np.array(poles)


def basis(s, poles):
    """Real-valued partial-fraction basis: one column a real pole, two a complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1.0 / (s - pole.real))
        else:
            first = 1.0 / (s - pole) + 1.0 / (s - np.conj(pole))
            second = 1j / (s - pole) - 1j / (s - np.conj(pole))
            columns += [first, second]
    return np.column_stack(columns)


def residues_from_columns(poles, coefficients):
    """Complex residues from the coefficients of the real basis."""
    residues = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(coefficients[index], 0.0))
            index += 1
        else:
            residues.append(complex(coefficients[index], coefficients[index + 1]))
            index += 2
    return np.array(residues)


def stable(poles):
    """Reflect right-half-plane poles and split near-real pairs into real poles."""
    result = []
    for pole in poles:
        pole = complex(-abs(pole.real), pole.imag)
        if abs(pole.imag) < 1e-6 * abs(pole):
            result.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            result.append(pole)
    return np.array(result)


def relocate(s, response, poles, weight):
    """One relaxed vector-fitting step: the zeros of the weighting function become the new poles."""
    phi = basis(s, poles)
    count = phi.shape[1]
    rows = np.hstack([phi, np.ones((len(s), 1)), -response[:, None] * phi, -response[:, None]])
    rows = rows * weight[:, None]
    system = np.vstack([rows.real, rows.imag])
    target = np.zeros(system.shape[0])
    # relaxation: the weighting function's mean real part is held at one
    scale = np.linalg.norm(weight * response) / len(s)
    relax = np.zeros(2 * count + 2)
    relax[count + 1:] = scale * np.real(np.hstack([phi.sum(axis=0), [len(s)]]))
    system = np.vstack([system, relax])
    target = np.append(target, scale * len(s))
    norms = np.linalg.norm(system, axis=0)
    norms[norms == 0] = 1.0
    solution = np.linalg.lstsq(system / norms, target, rcond=None)[0] / norms
    sigma_columns = solution[count + 1:2 * count + 1]
    sigma_direct = solution[-1]
    if abs(sigma_direct) < 1e-8:
        sigma_direct = 1e-8 if sigma_direct >= 0 else -1e-8

    # state-space of the weighting function, then its zeros
    matrix = np.zeros((count, count))
    inputs = np.zeros(count)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[index, index] = pole.real
            inputs[index] = 1.0
            index += 1
        else:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            inputs[index:index + 2] = [2.0, 0.0]
            index += 2
    zeros = np.linalg.eigvals(matrix - np.outer(inputs, sigma_columns) / sigma_direct)
    return stable(zeros)


def identify(s, response, poles, weight):
    """Residues and direct term for fixed poles, by weighted least squares."""
    phi = np.hstack([basis(s, poles), np.ones((len(s), 1))])
    rows = phi * weight[:, None]
    system = np.vstack([rows.real, rows.imag])
    target = np.concatenate([(weight * response).real, (weight * response).imag])
    norms = np.linalg.norm(system, axis=0)
    solution = np.linalg.lstsq(system / norms, target, rcond=None)[0] / norms
    return residues_from_columns(poles, solution[:-1]), float(solution[-1])


def vector_fit(frequency, response, order, iterations=20):
    """Poles, residues and direct term of a rational fit, weighted for relative error."""
    s = 2j * np.pi * frequency
    weight = 1.0 / np.maximum(np.abs(response), 1e-3 * np.abs(response).max())
    poles = starting_poles(frequency, order)
    for _ in range(iterations):
        poles = relocate(s, response, poles, weight)
    residues, direct = identify(s, response, poles, weight)
    return poles, residues, direct


def relative_errors(model, frequency, response):
    """Error of a fit relative to the data's magnitude at each point."""
    return np.abs(model.response(frequency) - response) / np.abs(response)


def fit_rational(frequency, response, order, name, delay_limit=0.0, band=None, quiet=False, largest=None):
    """Fit H(f) by a rational function of the given order and an explicit delay, and print the residual.

    The delay is searched from 0 to delay_limit seconds for the least rms relative error over the band. A fit whose
    rms relative error exceeds largest raises FitError.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2 * order + 2:
        raise FitError(f"{name}: {len(frequency)} points cannot fix a fit of order {order}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError(f"{name}: the data hold non-finite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{name}: the frequencies are not positive and rising")
    if np.any(np.abs(response) == 0):
        raise FitError(f"{name}: the response is zero at some frequency")
    if band is not None:
        inside = (frequency >= band[0]) & (frequency <= band[1])
        frequency, response = frequency[inside], response[inside]

    tried = {}

    def attempt(delay):
        # the search may ask for a delay again, and the chosen one is asked for last
        if delay not in tried:
            shifted = response * np.exp(2j * np.pi * frequency * delay)
            poles, residues, direct = vector_fit(frequency, shifted, order)
            model = Rational(poles, residues, direct, delay, name)
            errors = relative_errors(model, frequency, response)
            tried[delay] = model, float(np.sqrt(np.mean(errors ** 2))), float(errors.max())
        return tried[delay]

    if delay_limit > 0:
        # coarse grid, then a bounded search around the best point
        grid = np.linspace(0.0, delay_limit, 11)
        scores = [attempt(delay)[1] for delay in grid]
        best = int(np.argmin(scores))
        low = grid[max(best - 1, 0)]
        high = grid[min(best + 1, len(grid) - 1)]
        result = minimize_scalar(lambda delay: attempt(delay)[1], bounds=(low, high), method="bounded",
                                 options={"xatol": 1e-14, "maxiter": 30})
        delay = float(result.x) if result.fun < scores[best] else float(grid[best])
    else:
        delay = 0.0
    model, rms, worst = attempt(delay)
    if np.any(model.poles.real >= 0):
        raise FitError(f"{name}: the fit has an unstable pole")
    model.rms_error = rms
    model.max_error = worst
    if not quiet:
        print(f"fit {name}: order {order}, delay {delay * 1e12:.2f} ps, residual {100 * rms:.3f} % rms, "
              f"{100 * worst:.3f} % worst, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz", file=sys.stderr)
    if largest is not None and rms > largest:
        raise FitError(f"{name}: residual {100 * rms:.2f} % rms exceeds {100 * largest:.2f} %")
    return model
