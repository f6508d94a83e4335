# ==== measure.py ==================================================================================
# codes, line fit, spectra and code statistics
# ==================================================================================================

# DOUT[9:0] is offset binary, MSB first: code = 512 + floor(vin / LSB) for a differential input vin,
# so the ideal line through the code centres is code = 511.5 + vin / LSB, with one LSB of
# 2.4 V / 1024. Every function refuses input it cannot read (a missing vector, a level between the
# logic thresholds, a number that is not finite) with MeasureError, so a broken run gives no figure.

import math

import numpy as np

BITS = 10
FULL_SCALE_V = 2.4
LSB_V = FULL_SCALE_V / 2**BITS
MID_CODE = 2 ** (BITS - 1) - 0.5  # the ideal line's code at vin = 0 (the centre between codes 511 and 512)


class MeasureError(ValueError):
    """The input cannot give a figure."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not a finite number")
    return array


# ---- codes from bits -----------------------------------------------------------------------------

def bit_from_level(volts, vdd, margin=0.3):
    """A logic level read as a bit: 1 above (1 - margin)*vdd, 0 below margin*vdd; anything between fails."""
    if not (vdd > 0 and 0 < margin < 0.5):
        raise MeasureError(f"bad supply {vdd!r} or margin {margin!r}")
    volts = float(volts)
    if not math.isfinite(volts):
        raise MeasureError("a level is not a finite number")
    if volts >= (1 - margin) * vdd:
        return 1
    if volts <= margin * vdd:
        return 0
    raise MeasureError(f"level {volts:.3f} V lies between the logic thresholds of a {vdd:g} V supply")


def code_from_bits(bits):
    """The code of a list of bits, most significant first."""
    bits = list(bits)
    if len(bits) != BITS:
        raise MeasureError(f"a code has {BITS} bits, not {len(bits)}")
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"a bit is 0 or 1, not {bit!r}")
        code = 2 * code + bit
    return code


def strobe_times(time, valid, vdd, delay):
    """The times `delay` seconds after each rising edge of VALID (crossing vdd/2) in a sampled waveform."""
    time, valid = _finite(time, "time"), _finite(valid, "VALID")
    if time.shape != valid.shape:
        raise MeasureError("time and VALID differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    high = valid > vdd / 2
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    times = [time[i] + delay for i in edges if time[i] + delay <= time[-1]]
    return np.array(times)


def codes_at(time, waves, strobes, vdd):
    """Codes read at each strobe time; waves are the DOUT bits' waveforms, most significant first."""
    time = _finite(time, "time")
    if len(waves) != BITS:
        raise MeasureError(f"{BITS} DOUT waveforms are needed, not {len(waves)}")
    waves = [_finite(wave, f"DOUT bit {BITS - 1 - n}") for n, wave in enumerate(waves)]
    if any(wave.shape != time.shape for wave in waves):
        raise MeasureError("a DOUT waveform differs in length from time")
    codes = []
    for at in strobes:
        if not time[0] <= at <= time[-1]:
            raise MeasureError(f"strobe at {at:g} s lies outside the record")
        codes.append(code_from_bits([bit_from_level(np.interp(at, time, wave), vdd) for wave in waves]))
    return codes


# ---- line fit of DC codes ------------------------------------------------------------------------

def line_fit(vin, codes, lsb=LSB_V):
    """Least-squares line through (vin/lsb, code). Returns a dict:
    slope (codes per ideal LSB), intercept (code at vin = 0), residuals (codes), worst (the largest
    absolute residual) and worst_index (where it is)."""
    x, y = _finite(vin, "vin") / lsb, _finite(codes, "codes")
    if x.shape != y.shape:
        raise MeasureError("vin and codes differ in length")
    if x.size < 3:
        raise MeasureError("a line fit with a worst distance needs at least three points")
    if np.ptp(x) == 0:
        raise MeasureError("all inputs are equal")
    slope, intercept = np.polyfit(x, y, 1)
    residuals = y - (intercept + slope * x)
    worst_index = int(np.argmax(np.abs(residuals)))
    return {"slope": float(slope), "intercept": float(intercept), "residuals": residuals,
            "worst": float(abs(residuals[worst_index])), "worst_index": worst_index}


def dc_figures(vin, codes, lsb=LSB_V):
    """The dc bench's figures: worst distance from the fitted line (LSB), the line's offset against the
    ideal code centre at vin = 0 (LSB, positive when codes are high) and its gain error (% of the ideal
    slope of one code per 2.4 V / 1024)."""
    fit = line_fit(vin, codes, lsb)
    return {"fit_err_lsb": fit["worst"], "offset_lsb": fit["intercept"] - MID_CODE,
            "gain_err_pct": 100.0 * (fit["slope"] - 1.0)}


def tone_peak_fs(gain_err_pct, offset_lsb, level_dbfs=-1.0):
    """The peak code excursion of a tone at level_dbfs, as a share of half the code range, on a line
    of the given gain error (%) and offset (LSB): 1 or more clips."""
    gain_err_pct, offset_lsb = (float(_finite([v], name)[0])
                                for v, name in ((gain_err_pct, "gain error"), (offset_lsb, "offset")))
    if not gain_err_pct > -100:
        raise MeasureError(f"a gain error of {gain_err_pct} % leaves no gain")
    half_range = 2 ** (BITS - 1)
    return 10 ** (level_dbfs / 20) * (1 + gain_err_pct / 100) + abs(offset_lsb) / half_range


# ---- FFT SNDR ------------------------------------------------------------------------------------

def sndr_db(samples, signal_bin=None, spread=0):
    """SNDR (dB) of a coherently sampled record (rectangular window). The signal is the largest bin
    other than DC unless signal_bin is given; `spread` bins each side of it count as signal too (for a
    record that is not quite coherent). Noise and distortion are every other bin but DC."""
    x = _finite(samples, "samples")
    if x.size < 16:
        raise MeasureError("an FFT record needs at least 16 samples")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:]) + 1)
    if not 0 < signal_bin < power.size:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1..{power.size - 1}")
    low, high = max(1, signal_bin - spread), min(power.size, signal_bin + spread + 1)
    signal = power[low:high].sum()
    rest = power.sum() - signal
    if signal <= 0:
        raise MeasureError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02


# ---- code statistics -----------------------------------------------------------------------------

def code_stats(codes):
    """Mean, standard deviation (population), lowest and highest code and their spread, of repeated
    conversions of one input."""
    c = _finite(codes, "codes")
    if np.any(c != np.round(c)) or np.any(c < 0) or np.any(c >= 2**BITS):
        raise MeasureError(f"codes are whole numbers from 0 to {2**BITS - 1}")
    return {"mean": float(c.mean()), "std": float(c.std()), "min": int(c.min()), "max": int(c.max()),
            "spread": int(c.max() - c.min())}


def worst_shift(reference, others):
    """The largest move, in codes, of any code in `others` from the reference code; with its index."""
    ref = float(_finite([reference], "reference")[0])
    moved = np.abs(_finite(others, "codes") - ref)
    index = int(np.argmax(moved))
    return float(moved[index]), index


def injected_step(d0, dplus, dminus):
    """The test mode's step, (D+ - D-)/2 in LSB, and the centre's offset from D0, (D+ + D-)/2 - D0."""
    d0, dplus, dminus = (float(_finite([v], name)[0]) for v, name in ((d0, "D0"), (dplus, "D+"), (dminus, "D-")))
    return (dplus - dminus) / 2, (dplus + dminus) / 2 - d0


# ---- harmonic distortion of a coherent tone ------------------------------------------------------

def harmonic_bin(harmonic, cycles, samples):
    """The FFT bin (0..samples/2) that a harmonic of a coherent tone folds onto."""
    k = (harmonic * cycles) % samples
    return min(k, samples - k)


def distortion(samples, cycles, harmonics=range(2, 11)):
    """Harmonic distortion of a record that holds `cycles` periods of one tone (rectangular window).
    Returns amplitude (the tone's peak, in the record's unit), thd_dbc over the given harmonics, and
    h<n>_dbc for each of them."""
    x = _finite(samples, "samples")
    n = x.size
    harmonics = list(harmonics)
    if n < 16:
        raise MeasureError("a distortion record needs at least 16 samples")
    if not harmonics or min(harmonics) < 2:
        raise MeasureError("harmonics are numbered from 2")
    if cycles != int(cycles) or not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples is not a coherent tone with distinct harmonic bins")
    cycles = int(cycles)

    # Each harmonic must fold onto its own bin, clear of DC, the tone and the Nyquist bin.
    bins = [harmonic_bin(h, cycles, n) for h in harmonics]
    if len(set(bins)) != len(bins) or any(k in (0, cycles, n // 2) for k in bins):
        raise MeasureError(f"harmonics {harmonics} of {cycles} cycles in {n} samples share bins")

    spectrum = np.abs(np.fft.rfft(x - x.mean()))
    tone = spectrum[cycles]
    if tone <= 0 or int(np.argmax(spectrum)) != cycles:
        raise MeasureError(f"the record's largest bin is not the tone's bin {cycles}")
    # A record that is not coherent leaks the tone into every bin.
    rest = np.delete(spectrum, [0, cycles, *bins])
    if np.sum(rest**2) > 1e-3 * tone**2:
        raise MeasureError("the bins outside the tone and its harmonics hold more than -30 dBc: not a coherent record")

    figures = {"amplitude": 2 * tone / n}
    total = 0.0
    for h, k in zip(harmonics, bins):
        ratio = spectrum[k] / tone
        total += ratio**2
        figures[f"h{h}_dbc"] = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    figures["thd_dbc"] = 10 * math.log10(total) if total > 0 else -math.inf
    return figures


# ---- spectrum and static linearity of a model's codes --------------------------------------------

def spectrum_dbfs(codes):
    """Power of each FFT bin (0..N/2) of a code record (rectangular window), in dB against a full-scale
    sine of 2**(BITS-1) codes peak, whose bin reads 0 dBFS."""
    x = _finite(codes, "codes")
    if x.size < 16:
        raise MeasureError("a spectrum needs at least 16 samples")
    amplitude = 2 * np.abs(np.fft.rfft(x - x.mean())) / x.size
    full_scale = 2 ** (BITS - 1)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / full_scale)


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range (dB): the signal bin over the largest other bin but DC."""
    x = _finite(samples, "samples")
    if x.size < 16:
        raise MeasureError("an FFT record needs at least 16 samples")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    if not 0 < signal_bin < power.size:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1..{power.size - 1}")
    if int(np.argmax(power[1:]) + 1) != signal_bin:
        raise MeasureError(f"the record's largest bin is not the signal's bin {signal_bin}")
    spurs = np.delete(power, [0, signal_bin])
    if spurs.max() <= 0:
        return math.inf
    return 10 * math.log10(power[signal_bin] / spurs.max())


def linearity(levels):
    """INL and DNL (LSB) of codes 1..len(levels) from their transition levels (the input at which
    each code begins), against the line through the first and last level. Returns (inl, dnl); dnl[i]
    belongs to the code that begins at levels[i], and the last code has none."""
    t = _finite(levels, "transition levels")
    if t.size < 3:
        raise MeasureError("linearity needs at least three transition levels")
    if np.any(np.diff(t) < 0):
        raise MeasureError("transition levels fall: the codes are not monotonic")
    step = (t[-1] - t[0]) / (t.size - 1)
    if step <= 0:
        raise MeasureError("the transition levels span nothing")
    inl = (t - t[0]) / step - np.arange(t.size)
    dnl = np.append(np.diff(t) / step - 1, np.nan)
    return inl, dnl
