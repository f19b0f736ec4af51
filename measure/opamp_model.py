import numpy as np

from .data import MeasureError
from .loop import unity_crossing


def _at(f, values, frequency):
    f = np.asarray(f, float)
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency:.3g} Hz is outside the data ({f[0]:.3g} to {f[-1]:.3g} Hz)")
    values = np.asarray(values)
    return np.interp(np.log(frequency), np.log(f), values.real) \
        + 1j * np.interp(np.log(frequency), np.log(f), values.imag)


def open_loop(f, gain):
    """ft, dc gain and second pole of a two-pole fit to an open-loop gain.

    The dc gain comes from the lowest frequency, where 1/A = (1 + j f/fp1)/A0. The
    second pole comes from the phase at the unity crossing beyond the dominant
    pole's, and ft is returned as the gain-bandwidth of the dominant pole alone, so
    that a two-pole model with these three figures crosses unity where the data do.
    """
    f = np.asarray(f, float)
    gain = np.asarray(gain)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not strictly ascending")
    a0 = 1 / (1 / gain[0]).real
    if not a0 > 1:
        raise MeasureError(f"open-loop gain at {f[0]:.3g} Hz is {abs(gain[0]):.3g}, not an amplifier")
    crossing, _ = unity_crossing(f, gain)
    phase = np.unwrap(np.angle(gain))
    at_crossing = np.interp(np.log(crossing), np.log(f), phase)
    # the dominant pole sits near ft/a0, so it turns the phase by atan(a0) at the crossing
    excess = -at_crossing - np.arctan(a0)
    if not 0 < excess < np.pi / 2:
        raise MeasureError(f"phase at the unity crossing is {np.degrees(at_crossing):.1f} deg, "
                           "not that of a two-pole amplifier")
    fp2 = crossing / np.tan(excess)
    ft = crossing * np.sqrt(1 + (crossing / fp2) ** 2)
    return {"ft": ft, "a0": a0, "fp2": fp2, "crossing": crossing}


def output_impedance(f, impedance, resistive_at, inductive_at):
    """series resistance at one frequency, and series inductance at another"""
    low = _at(f, impedance, resistive_at)
    high = _at(f, impedance, inductive_at)
    if not low.real > 0:
        raise MeasureError(f"output resistance at {resistive_at:.3g} Hz is {low.real:.3g} ohm")
    return {"rout": low.real, "lout": max(high.imag, 0.0) / (2 * np.pi * inductive_at)}


def input_capacitance(f, admittance, at):
    value = _at(f, admittance, at).imag / (2 * np.pi * at)
    if not value > 0:
        raise MeasureError(f"inp admittance at {at:.3g} Hz is not capacitive ({value:.3g} F)")
    return value


def headroom(out_low, out_high, supply):
    """distance from each rail of the follower's output with its input at that rail"""
    low = float(np.min(out_low))
    high = supply - float(np.max(out_high))
    if not (0 < low < supply / 2 and 0 < high < supply / 2):
        raise MeasureError(f"output reaches {low:.3g} V and {supply - high:.3g} V on a {supply:.3g} V supply")
    return {"head_low": low, "head_high": high}


def slew_rate(time, out, low, high, rise, fall):
    """mean of the slew rates between 20% and 80% of a step from low to high at rise and back at fall"""
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    swing = high - low
    rates = []
    for start, sign, level in ((rise, 1, low), (fall, -1, high)):
        window = (time >= start) & (time < start + fall - rise)
        t, v = time[window], sign * (out[window] - level)
        first = np.nonzero(v >= 0.2 * swing)[0]
        last = np.nonzero(v >= 0.8 * swing)[0]
        if first.size == 0 or last.size == 0:
            raise MeasureError("the output does not swing through 20% to 80% of the step")
        rates.append(0.6 * swing / (t[last[0]] - t[first[0]]))
    return float(np.mean(rates))
