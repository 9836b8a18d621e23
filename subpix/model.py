import math

import numpy as np

from .files import MeasureError
from .pulse import baseline


def level_at(time, voltage, at, name="waveform"):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{name}: {at:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, voltage))


def csa_step(time, voltage, t0, at, name="waveform"):
    """Excursion of csa_out at time at from its baseline before t0, positive for electrons.

    It is read at the shaper's peak, so the slow return of the CSA has moved it
    by the same small amount that the shaper saw.
    """
    step = level_at(time, voltage, at, name) - baseline(time, voltage, t0, name)
    if step <= 0:
        raise MeasureError(f"{name}: csa_out is {step * 1e3:.4g} mV from its baseline at {at:g} s, "
                           "no step of the expected polarity")
    return step


def subcircuit_devices(text, name):
    """(instance, drain, gate, source, model) of each four-terminal device line in subcircuit name."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            inside, found = True, True
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        if inside and words:
            lines.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    devices = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) >= 6 and "=" not in words[5]:
            devices.append((words[0], words[1], words[2], words[3], words[5]))
    return devices


def krummenacher_pair(text, tail="ikrum", reference="agnd"):
    """The two devices of the pair in the csa, by their sources on the tail: (input side, return side, models).

    The return side is the one whose gate sits on the reference; the names follow the schematic.
    """
    pair = [device for device in subcircuit_devices(text, "csa") if device[3] == tail and "nfet" in device[4]]
    returns = [device for device in pair if device[2] == reference]
    if len(pair) != 2 or len(returns) != 1:
        raise MeasureError(f"csa: {len(pair)} nfets with the source on {tail} and {len(returns)} of them with the gate "
                           f"on {reference}; the krummenacher pair is two, one on {reference}")
    inputs = [device for device in pair if device is not returns[0]]
    return inputs[0], returns[0]


def pair_linear_range(ikrum, side_current, side_gm):
    """Tail current of the krummenacher pair and its linear range 2 n Ut.

    One side of the pair in weak inversion has gm / Id = 1 / (n Ut), and the
    pair's output current then moves by (Ikrum / 2) tanh(v / (2 n Ut)).
    """
    if not ikrum > 0 or not side_current > 0 or not side_gm > 0:
        raise MeasureError(f"krummenacher pair at its operating point: Ikrum {ikrum:.4g} A, one side {side_current:.4g} A "
                           f"and {side_gm:.4g} S, all must be positive")
    if not 0.2 * ikrum < side_current < 0.8 * ikrum:
        raise MeasureError(f"krummenacher pair unbalanced at its operating point: {side_current:.4g} A of {ikrum:.4g} A")
    return float(ikrum), float(2 * side_current / side_gm)


def peak_errors_pct(model, transistor):
    """Peak amplitude error of the model at each charge, in percent of the transistor peak."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise MeasureError(f"{model.size} model and {transistor.size} transistor peaks, equal counts needed")
    if np.any(transistor <= 0) or not np.all(np.isfinite(model)):
        raise MeasureError("a transistor peak is not positive or a model peak is not a number")
    return 100 * (model - transistor) / transistor


def worst_error_pct(model, transistor):
    """Largest peak error in magnitude, with its sign kept."""
    errors = peak_errors_pct(model, transistor)
    return float(errors[int(np.argmax(np.abs(errors)))])


# calibration search of rtl/subpix_seq.sv

BITS = 5
MID_CODE = 1 << (BITS - 1)
UNIT_WEIGHTS = np.array([1, 2, 4, 8, 16])


def draw_dac(pixels, lsb, unit_sigma, generator):
    """Step of each code against mid-scale, in electrons, for each pixel.

    Every bit has its own unit sources, 2^k of them, each with a relative
    mismatch of unit_sigma, so bit k weighs 2^k LSB with a spread of
    sqrt(2^k) unit_sigma LSB.
    """
    weights = lsb * (UNIT_WEIGHTS + unit_sigma * np.sqrt(UNIT_WEIGHTS) * generator.standard_normal((pixels, BITS)))
    codes = np.arange(1 << BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    table = bits @ weights.T
    return (table - table[MID_CODE]).T


def search(offsets, dac, lsb, noise, reads, generator):
    """Successive approximation as the sequencer runs it, for many pixels at once.

    The code starts at 10000 and each bit from the MSB down is set, read once or
    nine times at the calibration threshold, and dropped on a majority of highs
    (one high of one, five of nine). A read is high when the offset, the DAC
    step of the code and the half unit of the calibration (-lsb / 2) with the
    read's noise lie above zero, so a higher code moves the offset up and the
    search ends on the last code that reads low. Returns the final codes and the
    residual offsets with the half unit gone, as the channel sees them after done.
    """
    if reads not in (1, 9):
        raise ValueError("reads must be 1 or 9")
    offsets = np.asarray(offsets, dtype=float)
    pixels = offsets.size
    rows = np.arange(pixels)
    code = np.full(pixels, MID_CODE)
    for bit in range(BITS - 1, -1, -1):
        code = code | (1 << bit)
        level = offsets + dac[rows, code] - lsb / 2
        highs = np.sum(level[:, None] + noise * generator.standard_normal((pixels, reads)) > 0, axis=1)
        drop = highs >= (reads + 1) // 2
        code = np.where(drop, code & ~(1 << bit), code)
    return code, offsets + dac[rows, code]


def residual_statistics(residuals, limit):
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise MeasureError("no residual offsets")
    return {
        "mean_e": float(np.mean(residuals)),
        "sigma_e": float(np.std(residuals)),
        "worst_e": float(residuals[int(np.argmax(np.abs(residuals)))]),
        "outside_pct": float(100 * np.mean(np.abs(residuals) > limit)),
    }


def lsb_estimates(offsets_before, residuals, codes):
    """DAC step in electrons from trimmed samples, (before - after) / (16 - code).

    A sample left at mid-scale tells nothing and is skipped.
    """
    estimates = [(before - after) / (MID_CODE - code)
                 for before, after, code in zip(offsets_before, residuals, codes) if code != MID_CODE]
    if len(estimates) < 2:
        raise MeasureError(f"{len(estimates)} trimmed samples off mid-scale, at least 2 needed for the LSB")
    return np.array(estimates)


def unit_sigma(offsets_before, residuals, codes):
    """Relative mismatch of one DAC unit, from the spread of the per-sample LSB.

    A sample that moved by k codes averages its step over about k LSB of units,
    so its LSB estimate spreads by unit_sigma / sqrt(k).
    """
    estimates = lsb_estimates(offsets_before, residuals, codes)
    moves = np.array([abs(MID_CODE - code) for code in codes if code != MID_CODE], dtype=float)
    scaled = (estimates / np.mean(estimates) - 1) * np.sqrt(moves)
    return float(math.sqrt(np.sum(scaled**2) / (scaled.size - 1)))
