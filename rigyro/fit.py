"""Equivalent-network fit of a port impedance"""

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """A port impedance that the network of Figure 2.6 cannot describe"""


def network(f, l, rs, cp, rp):
    """Figure 2.6 of the thesis: Rs and L in series, shunted by Cp and Rp"""
    s = 2j * np.pi * np.asarray(f)
    return 1 / (1 / (rs + s * l) + s * cp + 1 / rp)


def resonance(f, z):
    """First frequency where Im(Z) falls through zero, by linear interpolation"""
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


def fit(f, z, f_low, f_high, guess):
    """Least-squares fit of L, Rs, Cp and Rp over f_low to f_high, relative error on the complex impedance"""
    f = np.asarray(f)
    z = np.asarray(z)
    band = (f >= f_low) & (f <= f_high)
    if band.sum() < 6:
        raise FitError(f"only {band.sum()} points between {f_low:.3g} and {f_high:.3g} Hz")
    fb, zb = f[band], z[band]
    start = np.log([guess[k] for k in ("l", "rs", "cp", "rp")])

    # fit the logarithms so that every value stays positive
    def residual(x):
        model = network(fb, *np.exp(x))
        error = (model - zb) / np.abs(zb)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, method="lm", max_nfev=4000)
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    l, rs, cp, rp = np.exp(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return dict(l=l, rs=rs, cp=cp, rp=rp, rms_pct=100 * rms)
