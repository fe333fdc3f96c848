"""Equivalent-network fit of a port impedance"""

import math

import numpy as np
from scipy.optimize import least_squares

ELEMENTS = ("l", "rs", "cp", "rp")
LABELS = dict(l="L", rs="Rs", cp="Cp", rp="Rp")
UNITS = dict(l="H", rs="Ohm", cp="F", rp="Ohm")

# Each element may move a factor REACH either way from its start before it counts as unbounded.
REACH = 1e6

# Take every point as uncertain by at least ERROR_FLOOR of |Z|, so that exact synthetic data do not make an
# element look fixed that a real port, which the network describes to about this level, would leave open.
ERROR_FLOOR = 0.01

# Rp counts as determined when its 95 % interval lies within a factor SPREAD_LIMIT either way.
SPREAD_LIMIT = 1.2

# The band through the resonance ends at PAST_RESONANCE times the self-resonance.
PAST_RESONANCE = 2.0


class FitError(ValueError):
    """A port impedance that the network of Figure 2.6 cannot describe"""


class Undetermined(FitError):
    """An element of the network that the port impedance leaves unconstrained"""


def network(f, l, rs, cp, rp):
    """Figure 2.6 of the thesis: Rs and L in series, shunted by Cp and Rp"""
    s = 2j * np.pi * np.asarray(f)
    return 1 / (1 / (rs + s * l) + s * cp + 1 / rp)


def check_data(f, z):
    """Frequencies and impedances as arrays, or a FitError if they cannot be fitted"""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape:
        raise FitError(f"{f.size} frequencies against {z.size} impedances")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(z)):
        bad = f[~(np.isfinite(f) & np.isfinite(z))][0]
        raise FitError(f"a frequency or impedance is not finite (first near {bad:.3g} Hz)")
    if np.any(np.diff(f) <= 0):
        raise FitError("the frequencies do not rise from point to point")
    if np.any(z == 0):
        raise FitError(f"Z is exactly zero at {f[z == 0][0]:.3g} Hz, where a relative error has no meaning")
    return f, z


def resonance(f, z):
    """First frequency where Im(Z) falls through zero, by linear interpolation"""
    f, z = check_data(f, z)
    im = np.imag(z)
    for i in range(1, len(f)):
        if im[i - 1] > 0 >= im[i]:
            return f[i - 1] + (f[i] - f[i - 1]) * im[i - 1] / (im[i - 1] - im[i])
    raise FitError("Im(Z) never falls through zero, so the port shows no self-resonance in the sweep")


def check_inductive(f, z, f_low, f_res):
    """Im(Z) must be positive and rise with frequency from f_low up to 0.8 of the resonance"""
    band = (f >= f_low) & (f <= 0.8 * f_res)
    if band.sum() < 3:
        raise FitError(f"too few points between {f_low:.3g} Hz and 0.8 of the resonance at {f_res:.3g} Hz")
    im = np.imag(z)[band]
    if np.any(im <= 0):
        raise FitError("Im(Z) is zero or negative below resonance: the port is not inductive")
    if np.any(np.diff(im) <= 0):
        where = f[band][1:][np.diff(im) <= 0][0]
        raise FitError(f"Im(Z) falls with frequency near {where:.3g} Hz, below the resonance at {f_res:.3g} Hz")


def fit(f, z, f_low, f_high, guess, hold=()):
    """Least-squares fit of L, Rs, Cp and Rp over f_low to f_high, relative error on the complex impedance;
    the elements named in hold stay at their guess, and Rp may be held at infinity"""
    # take the band and the start
    f, z = check_data(f, z)
    band = (f >= f_low) & (f <= f_high)
    if band.sum() < 6:
        raise FitError(f"only {band.sum()} points between {f_low:.3g} and {f_high:.3g} Hz")
    fb, zb = f[band], z[band]
    free = [k for k in ELEMENTS if k not in hold]
    for k in free:
        if not (math.isfinite(guess[k]) and guess[k] > 0):
            raise FitError(f"the start value {guess[k]!r} of {LABELS[k]} is not a positive number")
    start = np.log([guess[k] for k in free])

    # fit the logarithms so that every value stays positive
    def elements(x):
        return {**{k: guess[k] for k in hold}, **dict(zip(free, np.exp(x)))}

    def residual(x):
        model = network(fb, **elements(x))
        error = (model - zb) / np.abs(zb)
        return np.concatenate([error.real, error.imag])

    reach = math.log(REACH)
    result = least_squares(residual, start, bounds=(start - reach, start + reach), method="trf",
                           ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=4000)
    if result.status <= 0:
        raise FitError(f"the fit did not converge: {result.message}")
    fitted = elements(result.x)

    # estimate the 95 % intervals
    points, count = len(result.fun), len(free)
    variance = max(float(np.sum(result.fun ** 2)) / max(points - count, 1), ERROR_FLOOR ** 2)
    try:
        sigma = np.sqrt(np.abs(np.diag(np.linalg.inv(result.jac.T @ result.jac))) * variance)
    except np.linalg.LinAlgError:
        sigma = np.full(count, math.inf)
    spread = {k: math.exp(min(2 * s, 700.0)) for k, s in zip(free, sigma)}

    # name elements at a bound
    bound = {k: "upper" if active > 0 else "lower" for k, active in zip(free, result.active_mask) if active}
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return dict(fitted, rms_pct=100 * rms, spread=spread, bound=bound)


def check_determined(fitted, name):
    """Raise Undetermined unless the fit holds the element within SPREAD_LIMIT and away from its bounds"""
    label, value = LABELS[name], fitted[name]
    side = fitted["bound"].get(name)
    if side:
        raise Undetermined(f"{label} ran to the fit's {side} bound at {value:.3g} {UNITS[name]}, a factor {REACH:.0g} "
                           f"from its start, so no finite positive {label} describes the data")
    spread = fitted["spread"][name]
    if spread > SPREAD_LIMIT:
        shown = f"{spread:.3g}" if spread < 1e3 else "more than 1000"
        raise Undetermined(f"{label} = {value:.3g} {UNITS[name]} has a 95 % interval of a factor {shown} either way, "
                           f"wider than {SPREAD_LIMIT:g}, so the data hardly depend on {label}")


def through_resonance(f, z, f_low, guess):
    """Fit of all four elements from f_low to past the self-resonance, where the peak of Re(Z) sets Rp
    apart from Rs; raises Undetermined when the data leave Rp open"""
    # find the resonance
    f, z = check_data(f, z)
    try:
        f_res = resonance(f, z)
    except FitError as error:
        raise Undetermined(f"no resonance peak to fix Rp: {error}") from None

    # check the sweep passes it
    f_high = PAST_RESONANCE * f_res
    if f[-1] < f_high:
        raise Undetermined(f"the sweep ends at {f[-1]:.3g} Hz, short of {PAST_RESONANCE:g} times the "
                           f"self-resonance at {f_res:.3g} Hz, so the band does not hold the whole peak")

    # fit all four, then judge Rp
    fitted = fit(f, z, f_low, f_high, guess)
    check_determined(fitted, "rp")
    return dict(fitted, f_res=f_res)
