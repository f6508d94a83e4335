# ==== test_measure.py =============================================================================
# known-answer tests of the measurement code
# ==================================================================================================
# Each answer is worked out by hand, tight enough to catch a factor of 2, a swapped edge or sign.


import math

import numpy as np
import pytest

from sadc import measure as m


# ---- codes from bits -----------------------------------------------------------------------------

def test_code_from_bits_msb_first():
    assert m.code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert m.code_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    assert m.code_from_bits([1, 1, 0, 0, 0, 0, 0, 0, 0, 1]) == 769


@pytest.mark.parametrize("bits", [[1] * 9, [1] * 11, [1, 0, 0, 0, 0, 0, 0, 0, 0, 2], [1, 0, 0, 0, 0, 0, 0, 0, 0, None]])
def test_code_from_bits_refuses_garbled(bits):
    with pytest.raises(m.MeasureError):
        m.code_from_bits(bits)


def test_bit_from_level():
    assert m.bit_from_level(1.75, 1.8) == 1
    assert m.bit_from_level(0.05, 1.8) == 0
    for bad in (0.9, float("nan")):
        with pytest.raises(m.MeasureError):
            m.bit_from_level(bad, 1.8)


def _frames(codes, vdd=1.8, period=1e-6, step=1e-9):
    """A record of VALID and DOUT: each code appears at 0.8 us into its frame, VALID high 0.875..0.9375."""
    time = np.arange(0, period * len(codes), step)
    valid = np.zeros_like(time)
    waves = [np.zeros_like(time) for _ in range(10)]
    for k, code in enumerate(codes):
        start = k * period
        valid[(time >= start + 0.875e-6) & (time < start + 0.9375e-6)] = vdd
        for n in range(10):
            bit = (code >> (9 - n)) & 1
            waves[n][(time >= start + 0.8e-6) & (time < start + period)] = vdd * bit
    return time, valid, waves


def test_codes_read_at_valid_rising_edges():
    codes = [512, 3, 1000, 511]
    time, valid, waves = _frames(codes)
    strobes = m.strobe_times(time, valid, 1.8, 20e-9)
    assert np.allclose(strobes, [k * 1e-6 + 0.875e-6 + 20e-9 for k in range(4)], atol=2e-9)
    assert m.codes_at(time, waves, strobes, 1.8) == codes


def test_strobe_times_takes_rising_not_falling_edges():
    time = np.arange(0, 100e-9, 1e-9)
    valid = np.where((time >= 30e-9) & (time < 60e-9), 1.8, 0.0)
    assert np.allclose(m.strobe_times(time, valid, 1.8, 0.0), [30e-9])


def test_codes_refuse_missing_bit_and_mid_level():
    codes = [700]
    time, valid, waves = _frames(codes)
    strobes = m.strobe_times(time, valid, 1.8, 20e-9)
    with pytest.raises(m.MeasureError):
        m.codes_at(time, waves[:9], strobes, 1.8)
    waves[3] = waves[3] * 0 + 0.9
    with pytest.raises(m.MeasureError):
        m.codes_at(time, waves, strobes, 1.8)


# ---- line fit ------------------------------------------------------------------------------------

VIN = np.array([-0.9, -0.54, -0.18, 0.18, 0.54, 0.9]) * 1.2


def _ideal(vin, gain=1.0, offset=0.0):
    return m.MID_CODE + offset + gain * vin / m.LSB_V


def test_dc_figures_ideal_line():
    f = m.dc_figures(VIN, _ideal(VIN))
    assert f["fit_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(0, abs=1e-9)


def test_dc_figures_offset_and_gain_signs():
    f = m.dc_figures(VIN, _ideal(VIN, gain=0.98, offset=-3.0))
    assert f["offset_lsb"] == pytest.approx(-3.0, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(-2.0, abs=1e-9)
    f = m.dc_figures(VIN, _ideal(VIN, gain=1.01, offset=+1.5))
    assert f["offset_lsb"] == pytest.approx(1.5, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(1.0, abs=1e-9)


def test_fit_worst_distance_known_answer():
    # Points on a line but one, lifted by 6 codes: the fitted line moves up by 1 code at that abscissa
    # share; for six points with x symmetric the residual of the lifted point is 6*(1 - 1/6 - x^2/Sxx).
    codes = _ideal(VIN)
    codes[0] += 6.0
    x = VIN / m.LSB_V
    expected = 6.0 * (1 - 1 / 6 - (x[0] - x.mean()) ** 2 / ((x - x.mean()) ** 2).sum())
    fit = m.line_fit(VIN, codes)
    assert fit["worst"] == pytest.approx(expected, rel=1e-9)
    assert fit["worst_index"] == 0


def test_fit_worst_picks_the_larger_in_both_orders():
    base = _ideal(VIN)
    a = base.copy()
    a[1] += 3.0
    a[4] -= 1.0
    b = base.copy()
    b[1] += 1.0
    b[4] -= 3.0
    fa, fb = m.line_fit(VIN, a), m.line_fit(VIN, b)
    assert fa["worst_index"] == 1 and fb["worst_index"] == 4
    assert fa["worst"] == pytest.approx(fb["worst"], rel=1e-9)
    assert fa["worst"] > 2.0


@pytest.mark.parametrize("vin,codes", [([], []), (VIN, VIN[:5]), (VIN[:2], [1, 2]), ([0.1] * 6, [1] * 6),
                                       (VIN, [512, 500, float("nan"), 520, 530, 540])])
def test_fit_refuses_garbled(vin, codes):
    with pytest.raises(m.MeasureError):
        m.line_fit(vin, codes)


def test_tone_peak_known_answers():
    assert m.tone_peak_fs(0.0, 0.0) == pytest.approx(0.8913, abs=1e-4)
    assert m.tone_peak_fs(12.2, 0.0) == pytest.approx(1.0000, abs=1e-3)
    # the offset counts by its size, either sign, in half-range units
    assert m.tone_peak_fs(0.0, 25.6) == pytest.approx(0.8913 + 0.05, abs=1e-4)
    assert m.tone_peak_fs(0.0, -25.6) == m.tone_peak_fs(0.0, 25.6)
    assert m.tone_peak_fs(10.0, 0.0) > m.tone_peak_fs(5.0, 0.0)


@pytest.mark.parametrize("gain, offset", [(float("nan"), 0.0), (0.0, None), (-100.0, 0.0)])
def test_tone_peak_refuses_garbled(gain, offset):
    with pytest.raises((m.MeasureError, TypeError)):
        m.tone_peak_fs(gain, offset)


# ---- SNDR ----------------------------------------------------------------------------------------

def _tone(n=4096, cycles=67, amplitude=511.0, noise=0.0, seed_name="sndr_known_noise"):
    rng = np.random.default_rng(sum(map(ord, seed_name)))
    t = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * t / n) + noise * rng.standard_normal(n)


def test_sndr_of_tone_with_known_noise():
    # Signal power A^2/2; white noise of sigma s: SNDR = 10 log10(A^2 / (2 s^2)).
    a, s = 500.0, 1.0
    expected = 10 * math.log10(a**2 / (2 * s**2))
    assert m.sndr_db(_tone(amplitude=a, noise=s)) == pytest.approx(expected, abs=0.15)


def test_sndr_of_ideal_quantizer_near_theory():
    # A full-scale sine quantized to 10 bits: 6.02*10 + 1.76 = 61.96 dB.
    x = np.floor(_tone(amplitude=511.9) + 512)
    assert m.sndr_db(x) == pytest.approx(61.96, abs=0.5)


def test_sndr_counts_a_harmonic_as_distortion():
    # A third harmonic 40 dB below the tone and nothing else: SNDR = 40 dB.
    n, k = 4096, 67
    t = np.arange(n)
    x = np.sin(2 * np.pi * k * t / n) + 0.01 * np.sin(2 * np.pi * 3 * k * t / n)
    assert m.sndr_db(x) == pytest.approx(40.0, abs=1e-6)
    assert m.sndr_db(x, signal_bin=k) == pytest.approx(40.0, abs=1e-6)


def _short_record(cycles, phase=0.0):
    """64 codes of an ideal 10-bit quantiser on a -1 dBFS tone, sampled as the tone bench samples:
    frame k at 7.5 + 16 k clock cycles of 62.5 ns."""
    t = (7.5 + 16 * np.arange(64)) * 62.5e-9
    v = 1.2 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles / (64e-6) * t + phase)
    return np.clip(np.floor(v / (2.4 / 1024)) + 512, 0, 1023)


def _fitted_sndr(x, cycles):
    """SNDR by a least-squares sine of the known frequency: the residue is noise and distortion."""
    k = np.arange(x.size)
    basis = np.column_stack([np.sin(2 * np.pi * cycles * k / x.size), np.cos(2 * np.pi * cycles * k / x.size),
                             np.ones(x.size)])
    fit, *_ = np.linalg.lstsq(basis, x, rcond=None)
    rest = x - basis @ fit
    return 10 * math.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(rest**2))


@pytest.mark.parametrize("cycles", [31, 3])
def test_ideal_quantiser_on_a_64_sample_record(cycles):
    # An ideal quantiser on 64 samples gives 59.7 to 62.6 dB over the tone's phase (200 phases),
    # not the 61.0 dB of a long record, and its H3 and H5 reach about -66 dBc: the floor against
    # which the converter's tone runs are read.
    for phase in np.linspace(0, 2 * np.pi, 12, endpoint=False):
        x = _short_record(cycles, phase)
        sndr = m.sndr_db(x, signal_bin=cycles)
        assert sndr == pytest.approx(_fitted_sndr(x, cycles), abs=0.01)
        assert 59.5 < sndr < 62.7
        figures = m.distortion(x, cycles, harmonics=range(2, 6))
        assert figures["h3_dbc"] < -64 and figures["h5_dbc"] < -64


def test_ideal_quantiser_on_the_tone_benches_records():
    # the tone benches' phase (sources start at 0 V differential at time 0)
    assert m.sndr_db(_short_record(31), signal_bin=31) == pytest.approx(61.05, abs=0.01)
    assert m.sndr_db(_short_record(3), signal_bin=3) == pytest.approx(60.32, abs=0.01)


def test_sndr_refuses_garbled():
    with pytest.raises(m.MeasureError):
        m.sndr_db([1.0] * 8)
    with pytest.raises(m.MeasureError):
        m.sndr_db(np.append(_tone(), np.nan))
    with pytest.raises(m.MeasureError):
        m.sndr_db(np.zeros(64))
    with pytest.raises(m.MeasureError):
        m.sndr_db(_tone(), signal_bin=5000)


def test_enob():
    assert m.enob(61.96) == pytest.approx(10.0, abs=1e-9)


# ---- code statistics -----------------------------------------------------------------------------

def test_code_stats_known():
    s = m.code_stats([510, 512, 512, 514])
    assert s == {"mean": 512.0, "std": pytest.approx(math.sqrt(2.0)), "min": 510, "max": 514, "spread": 4}


@pytest.mark.parametrize("codes", [[], [512.5], [-1], [1024], [float("nan")]])
def test_code_stats_refuses_garbled(codes):
    with pytest.raises(m.MeasureError):
        m.code_stats(codes)


def test_worst_shift_both_orders():
    assert m.worst_shift(512, [513, 510]) == (2.0, 1)
    assert m.worst_shift(512, [510, 513]) == (2.0, 0)
    assert m.worst_shift(512, [514, 511]) == (2.0, 0)


def test_injected_step_sign_and_centre():
    # D+ above D-: a positive step of 32; the centre one code above D0.
    assert m.injected_step(500, 533, 469) == (32.0, 1.0)
    assert m.injected_step(500, 469, 533) == (-32.0, 1.0)
    with pytest.raises(m.MeasureError):
        m.injected_step(500, float("nan"), 469)


# ---- harmonic distortion -------------------------------------------------------------------------

def _coherent(n=64, cycles=31, amplitude=1.0, levels=None, phase=0.3):
    t = np.arange(n)
    x = amplitude * np.sin(2 * np.pi * cycles * t / n + phase)
    for h, dbc in (levels or {}).items():
        x = x + amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * h * cycles * t / n + h * phase + 1.1)
    return x + 0.6


def test_harmonic_bins_fold_at_nyquist():
    assert m.harmonic_bin(2, 31, 64) == 2
    assert m.harmonic_bin(3, 31, 64) == 29
    assert m.harmonic_bin(5, 31, 64) == 27


def test_distortion_reads_known_harmonics():
    # H3 at -66 dBc and H2 at -80 dBc: THD = 10 log10(10^-6.6 + 10^-8).
    d = m.distortion(_coherent(amplitude=0.5348, levels={3: -66.0, 2: -80.0}), 31)
    assert d["amplitude"] == pytest.approx(0.5348, rel=1e-9)
    assert d["h3_dbc"] == pytest.approx(-66.0, abs=0.01)
    assert d["h2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert d["thd_dbc"] == pytest.approx(10 * math.log10(10**-6.6 + 10**-8.0), abs=0.01)


def test_distortion_catches_factor_two_and_sign():
    # Twice the harmonic's amplitude reads 6.02 dB higher, and a small harmonic reads below 0 dBc.
    one = m.distortion(_coherent(levels={3: -70.0}), 31)["h3_dbc"]
    two = m.distortion(_coherent(levels={3: -70.0 + 20 * math.log10(2)}), 31)["h3_dbc"]
    assert one == pytest.approx(-70.0, abs=0.01)
    assert two - one == pytest.approx(6.02, abs=0.01)
    assert m.distortion(-_coherent(levels={5: -72.0}), 31)["h5_dbc"] == pytest.approx(-72.0, abs=0.01)


def test_distortion_of_a_pure_tone_is_far_down():
    assert m.distortion(_coherent(), 31)["thd_dbc"] < -250


@pytest.mark.parametrize("record,cycles", [(_coherent()[:63], 31), (_coherent(), 32), (_coherent(), 30),
                                            (np.append(_coherent()[:63], np.nan), 31), ([], 31),
                                            (np.full(64, 0.6), 31), (_coherent(), 7),
                                            (0.6 + np.sin(np.pi * 61 * np.arange(64) / 64), 31)])
def test_distortion_refuses_garbled(record, cycles):
    # a short record, counts sharing a factor with 64, a NaN, an empty or flat record, a wrong tone bin,
    # and a tone that is not coherent
    with pytest.raises(m.MeasureError):
        m.distortion(record, cycles)
