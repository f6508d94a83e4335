# ==== test_model.py ===============================================================================
# known-answer tests of the converter's model and its parsers
# ==================================================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from sadc import blocks, measure
from sadc import model as sadc_model

CASES = Path(__file__).resolve().parent / "cases"
LSB = 2.4 / 1024


@pytest.fixture
def ideal():
    return json.loads((CASES / "model_ideal_params.json").read_text())


def quiet(params):
    return sadc_model.Converter(params, noise=False, ripple=False)


# ---- ideal converter -----------------------------------------------------------------------------

def test_ideal_steps_are_binary(ideal):
    steps = quiet(ideal).step["normal"]
    for m in range(sadc_model.PAIRS):
        assert steps[1][m] == pytest.approx(-1.2 * 2**m / 512)
        assert steps[0][m] == pytest.approx(+1.2 * 2**m / 512)


@pytest.mark.parametrize("vin_lsb, code", [(0.5, 512), (-0.5, 511), (128.5, 640), (-200.5, 311),
                                           (510.5, 1022), (-511.5, 0)])
def test_ideal_codes(ideal, vin_lsb, code):
    assert quiet(ideal).dc_codes([vin_lsb * LSB])[0] == code


def test_ideal_sqnr(ideal):
    # 6.02*10 + 1.76 dB at full scale, 1 dB less at -1 dBFS
    codes = quiet(ideal).tone(1987, 4096, -1.0)
    assert measure.sndr_db(codes, signal_bin=1987) == pytest.approx(60.96, abs=0.2)


def test_halved_weight_is_caught(ideal):
    params = copy.deepcopy(ideal)
    params["array"]["bp7"]["topp"] /= 2
    params["array"]["bn7"]["topn"] /= 2
    converter = quiet(params)
    assert converter.dc_codes([128.5 * LSB])[0] != 640
    codes = converter.tone(1987, 4096, -1.0)
    assert measure.sndr_db(codes, signal_bin=1987) < 50


# ---- one weight off ------------------------------------------------------------------------------

def test_msb_weight_off_gives_known_dnl(ideal):
    # Pair 8 half a unit heavy moves every level of the upper half up by 0.5 LSB and of the lower
    # half down: codes 511 and 512 widen to 1.5 LSB against the end-point step 1 + 1/1022.
    params = copy.deepcopy(ideal)
    params["array"]["bp8"]["topp"] += 0.5e-14
    params["array"]["bn8"]["topn"] += 0.5e-14
    inl, dnl = measure.linearity(quiet(params).transition_levels())
    expected = 1.5 / (1 + 1 / 1022) - 1
    assert dnl[510] == pytest.approx(expected, abs=2e-3)     # code 511
    assert dnl[511] == pytest.approx(expected, abs=2e-3)     # code 512
    assert np.nanmax(np.abs(np.delete(dnl, [510, 511]))) < 2e-3


def test_ideal_levels_are_one_lsb_apart(ideal):
    levels = quiet(ideal).transition_levels()
    assert levels[0] == pytest.approx(-511 * LSB, abs=1e-6)
    assert levels[511] == pytest.approx(0.0, abs=1e-6)
    inl, dnl = measure.linearity(levels)
    assert np.max(np.abs(inl)) < 1e-3


# ---- sampling terms ------------------------------------------------------------------------------

def test_tracking_lags_a_rising_input(ideal):
    # (100 + 200 ohm) * 5.12 pF * 1 V/us on the P side alone is 1.536 mV below the input
    converter = quiet(ideal)
    assert converter.tracking(np.array([0.6]), np.array([0.6]), np.array([1e6]), np.array([0.0]))[0] == \
        pytest.approx(-1.536e-3, rel=1e-6)
    assert converter.tracking(np.array([0.6]), np.array([0.6]), np.array([0.0]), np.array([1e6]))[0] == \
        pytest.approx(+1.536e-3, rel=1e-6)


def test_core_lag_beyond_ron_adds_to_tracking(ideal):
    # ramps through the held core that lag 1 ns more than 300 ohm * 5.12 pF: T_0 = 1 ns, 1 mV more
    # at 1 V/us differential
    params = copy.deepcopy(ideal)
    params["lag_s"] = [2.536e-9] * 3
    slopes = (np.array([0.5e6]), np.array([-0.5e6]))
    added = quiet(params).tracking(np.array([0.6]), np.array([0.6]), *slopes)[0] \
        - quiet(ideal).tracking(np.array([0.6]), np.array([0.6]), *slopes)[0]
    assert quiet(params).lag_0 == pytest.approx(1e-9, rel=1e-9)
    assert added == pytest.approx(-1e-3, rel=1e-9)


def test_coupled_top_plates_share_each_step(ideal):
    # With C_PN = 1 % of each plate, each plate takes 1 % of the other's opposite move: every
    # differential step shrinks by 1/1.01, and the whole capacitance C/(1 - 0.01^2) stands for C
    params = copy.deepcopy(ideal)
    for name in ("sharep_normal", "sharen_normal"):
        params[name] = 0.01
    plain, coupled = quiet(ideal).step["normal"][1], quiet(params).step["normal"][1]
    assert np.allclose(coupled / plain, (1 - 0.01**2) / 1.01, rtol=1e-9)


def test_tracking_moves_the_code(ideal):
    # 3 LSB of lag at 100.5 LSB: a swapped sign would give code 615
    converter = quiet(ideal)
    slope = 3 * LSB / (300 * 5.12e-12) / 2
    vin = 100.5 * LSB
    code = converter.convert([0.6 + vin / 2], [0.6 - vin / 2], [slope], [-slope])[0]
    assert code == 609


def test_held_transfer_error_in_each_mode(ideal):
    # a 10 mV error of the held core reads 10 mV in normal mode, and 10*5.12/6.4 = 8 mV with Ccal
    # joined to a 6.4 pF plate
    params = copy.deepcopy(ideal)
    params["held_v"] = [v + 0.01 for v in params["held_vin"]]
    params["ctp_test"] = params["ctn_test"] = 6.4e-12
    assert quiet(params).held(np.array([0.3]))[0] == pytest.approx(0.31, abs=1e-9)
    assert quiet(params).held(np.array([0.3]), mode="test")[0] == pytest.approx(0.308, abs=1e-9)


def test_top_plate_charge_moves_the_code(ideal):
    # 1.5 LSB of released charge at +0.2 V raises that input's code by one or two, and none at -0.2 V
    params = copy.deepcopy(ideal)
    params["topcharge_v"] = [1.5 * LSB if abs(x - 0.2) < 1e-9 else 0.0 for x in params["topcharge_x"]]
    assert quiet(params).dc_codes([0.2])[0] - quiet(ideal).dc_codes([0.2])[0] in (1, 2)
    assert quiet(params).dc_codes([-0.2])[0] == quiet(ideal).dc_codes([-0.2])[0]
    assert quiet(params).held(np.array([0.2]))[0] == pytest.approx(0.2 + 1.5 * LSB, abs=1e-12)


def test_leakage_droops_the_held_plate(ideal):
    # 10 nA into a plate whose input sits at 0.7 V or more, none below 0.6 V: by the LSB strobe,
    # 9.5 clock cycles after sampling, TOPP has risen 10 nA * 593.75 ns / 5.12 pF = 0.495 LSB
    params = copy.deepcopy(ideal)
    params["leak_a"] = [[1e-8 if vin >= 0.7 else 0.0] * 13 for vin in params["leak_grid_v"]]
    converter = quiet(params)
    assert 1e-8 * 9.5 * 62.5e-9 / 5.12e-12 / LSB == pytest.approx(0.495, abs=1e-3)
    assert converter.dc_codes([100.3 * LSB])[0] == 612
    assert converter.dc_codes([100.8 * LSB])[0] == 613
    assert quiet(ideal).dc_codes([100.8 * LSB])[0] == 612


def test_test_mode_step_is_32(ideal):
    d0, dplus, dminus = quiet(ideal).test_frame(np.array([0.0123, -0.05, 0.1]))
    # Ccal/C_T' is 32/544 of 1.2 V, and the steps in test mode are 512/544 of their size: 32 LSB
    assert np.all((dplus - dminus) / 2 == 32)


# ---- refused figures -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["held_v", "ron_ohm", "lag_s", "noise_v", "ctp_test", "array", "plate_tau", "topcharge_v",
                                  "sharep_test"])
def test_missing_figure_fails(ideal, name):
    del ideal[name]
    with pytest.raises(sadc_model.ModelError):
        sadc_model.Converter(ideal)


@pytest.mark.parametrize("name, value", [("held_v", [0.0] * 3), ("lag_s", [1e-9, float("nan"), 1e-9]),
                                         ("topcharge_x", [1.2, -1.2] + [0.0] * 11),
                                         ("offset_v", "1.2 mV"), ("ctp_normal", -1e-12)])
def test_garbled_figure_fails(ideal, name, value):
    ideal[name] = value
    with pytest.raises(sadc_model.ModelError):
        sadc_model.Converter(ideal)


def test_missing_coupling_fails(ideal):
    del ideal["array"]["bn3"]["topn"]
    with pytest.raises(sadc_model.ModelError):
        sadc_model.Converter(ideal)


def test_noise_needs_a_seed(ideal):
    with pytest.raises(sadc_model.ModelError):
        sadc_model.Converter(ideal).dc_codes([0.0])


def test_noise_seed_is_named_and_fixed():
    one = sadc_model.noise_seed("tt_1v80_27C", 3, "window")
    assert one == sadc_model.noise_seed("tt_1v80_27C", 3, "window")
    assert one != sadc_model.noise_seed("tt_1v80_27C", 4, "window")


# ---- parsers of the block runs -------------------------------------------------------------------

def test_comparator_log():
    figures = blocks.comparator_figures((CASES / "model_comp_ss.log").read_text(), 1.62)
    assert figures["offset_v"] == pytest.approx(1.979e-3, abs=1e-6)
    assert figures["noise_v"] == pytest.approx(0.1275e-3, rel=1e-3)


def test_comparator_unbracketed_search_fails():
    with pytest.raises(blocks.BlockError):
        blocks.comparator_figures((CASES / "model_comp_unbracketed.log").read_text(), 1.62)


@pytest.mark.parametrize("edit", [lambda t: t.replace("noise_v = 0.000127529\n", ""),
                                  lambda t: t.replace("noise_v = 0.000127529", "noise_v = 1.2.7e-4"),
                                  lambda t: t + "t_int = 2.3e-09\n",
                                  lambda t: "\n".join(t.splitlines()[:-3])])
def test_garbled_comparator_log_fails(edit):
    with pytest.raises(blocks.BlockError):
        blocks.comparator_figures(edit((CASES / "model_comp_ss.log").read_text()), 1.62)


def test_array_log_needs_every_coupling():
    lines = [f"{net} {top} 1e-14" for net in blocks.ARRAY_NETS for top in blocks.ARRAY_TOPS]
    assert blocks.array_couplings("\n".join(lines))["bp8"]["topp"] == 1e-14
    with pytest.raises(blocks.BlockError):
        blocks.array_couplings("\n".join(lines[1:]))
    with pytest.raises(blocks.BlockError):
        blocks.array_couplings("\n".join(lines).replace("bn4 topn 1e-14", "bn4 topn 0"))


def _topcharge_table(folder, cubic, span=1.2, capacitance=6e-12):
    """A plate sweep whose charges are Q = C*v + cubic*(v - VCM)^3 on each side."""
    time = np.linspace(0, 1.1e-6, 221)
    x = np.interp(time, [100e-9, 1.1e-6], [-span, span])
    vp, vn = 0.6 + x / 2, 0.6 - x / 2
    qp, qn = capacitance * vp + cubic * (vp - 0.6) ** 3, capacitance * vn + cubic * (vn - 0.6) ** 3
    ip, in_ = -np.gradient(qp, time), -np.gradient(qn, time)
    lines = ["time v(xcore.topp) v(xcore.topn) i(vtp) i(vtn)"]
    lines += [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e} {e:.12e}" for a, b, c, d, e in zip(time, vp, vn, ip, in_)]
    (folder / "model_topcharge.txt").write_text("\n".join(lines) + "\n")


def test_top_plate_charge_known_cubic(tmp_path):
    # Q_P - Q_N = C*x + cubic*x^3/4, so the released charge reads cubic*x^3/(4*C): 0.14 mV at 1.2 V
    # for 2 fF/V^2 on 6 pF, odd in x
    _topcharge_table(tmp_path, 2e-15)
    figures = blocks.topcharge_figures(tmp_path)
    x, v = np.array(figures["topcharge_x"]), np.array(figures["topcharge_v"])
    assert np.interp(1.2, x, v) == pytest.approx(2e-15 * 1.2**3 / (4 * 6e-12), rel=0.02)
    assert np.interp(-0.6, x, v) == pytest.approx(-2e-15 * 0.6**3 / (4 * 6e-12), rel=0.02)


def test_top_plate_charge_refuses_a_short_sweep(tmp_path):
    _topcharge_table(tmp_path, 2e-15, span=0.8)
    with pytest.raises(blocks.BlockError):
        blocks.topcharge_figures(tmp_path)


def _held_table(folder, lag, frames=14):
    """A held-core record: 9 held inputs with a +1 % gain, then 5 ramps of +-2 V/us held `lag` late."""
    tpoint, step = 235e-9, 0.25e-9
    time = np.arange(0, frames * tpoint + 20e-9, step)
    falls = 20e-9 + np.arange(frames) * tpoint + 221.2e-9
    steady = np.linspace(-0.96, 0.96, 9) * 1.2
    ramps = [(-0.864, 2e6), (-0.432, -2e6), (0.0, 2e6), (0.432, -2e6), (0.864, 2e6)]
    frame = np.clip(((time - 20e-9) // tpoint).astype(int), 0, frames - 1)
    vin, held = np.zeros_like(time), np.zeros_like(time)
    for k in range(frames):
        now = frame == k
        if k < 9:
            vin[now], value = steady[k], 1.01 * steady[k]
        else:
            x, s = ramps[k - 9]
            vin[now] = x + s * (time[now] - falls[k])
            value = 1.01 * x - lag * s
        tracking = now & (time < falls[k])
        held[tracking], held[now & ~tracking] = 1.01 * vin[tracking], value
    # SMP falls through half its level at each fall, along a 0.4 ns edge
    smp = np.max([np.where(time > f - 219e-9, 1.8 * np.clip((f - time) / 0.4e-9 + 0.5, 0, 1), 0.0)
                  for f in falls], axis=0)
    lines = ["time v(xcore.topp) v(xcore.topn) v(inp_src) v(inn_src) v(smp)"]
    lines += [f"{a:.12e} {0.6 + h / 2:.12e} {0.6 - h / 2:.12e} {0.6 + v / 2:.12e} {0.6 - v / 2:.12e} {s:.3f}"
              for a, h, v, s in zip(time, held, vin, smp)]
    (folder / "model_held.txt").write_text("\n".join(lines) + "\n")


def test_held_core_known_gain_and_lag(tmp_path):
    _held_table(tmp_path, 2.5e-9)
    figures = blocks.held_figures(tmp_path, 0.6)
    error = np.array(figures["held_v"]) - np.array(figures["held_vin"])
    assert error == pytest.approx(0.01 * np.array(figures["held_vin"]), abs=1e-6)
    assert figures["lag_s"] == pytest.approx([2.5e-9] * 5, abs=0.02e-9)


def test_held_core_refuses_a_missing_frame(tmp_path):
    _held_table(tmp_path, 2.5e-9, frames=13)
    with pytest.raises(blocks.BlockError):
        blocks.held_figures(tmp_path, 0.6)


def test_environment_refuses_garbled():
    env = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.6"}
    assert blocks.environment(env)["seed"] == 0
    assert blocks.environment({**env, "SIGNOFF_SEED": "7"})["seed"] == 7
    for name, bad in (("SIGNOFF_VDD", "1,8"), ("SIGNOFF_SEED", "1.5"), ("SIGNOFF_TEMP", "nan")):
        with pytest.raises(blocks.BlockError):
            blocks.environment({**env, name: bad})
    with pytest.raises(blocks.BlockError):
        blocks.environment({k: v for k, v in env.items() if k != "SIGNOFF_VREF"})


# ---- spectrum and linearity ----------------------------------------------------------------------

def test_spectrum_dbfs_of_a_full_scale_sine():
    n = np.arange(4096)
    codes = 512 + 512 * np.sin(2 * np.pi * 101 * n / 4096)
    spectrum = measure.spectrum_dbfs(codes)
    assert spectrum[101] == pytest.approx(0.0, abs=1e-9)
    half = 512 + 256 * np.sin(2 * np.pi * 101 * n / 4096)
    assert measure.spectrum_dbfs(half)[101] == pytest.approx(-6.0206, abs=1e-3)


def test_sfdr_of_a_known_spur():
    n = np.arange(1024)
    tone = np.sin(2 * np.pi * 31 * n / 1024)
    spur = 0.01 * np.sin(2 * np.pi * 93 * n / 1024) + 0.001 * np.sin(2 * np.pi * 155 * n / 1024)
    assert measure.sfdr_db(tone + spur, 31) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(tone + spur, 93)


def test_linearity_known_levels():
    levels = np.array([0.0, 1.0, 2.5, 3.0, 4.0])     # widths 1, 1.5, 0.5, 1 about a step of 1
    inl, dnl = measure.linearity(levels)
    assert np.allclose(dnl[:-1], [0.0, 0.5, -0.5, 0.0])
    assert math.isnan(dnl[-1])
    assert np.allclose(inl, [0.0, 0.0, 0.5, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.linearity([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.linearity([0.0, float("nan"), 1.0])


def test_comparator_unresolved_step_near_threshold():
    # a step 1 uV from the threshold left the latch at 0.70 V when read: the search still stands
    figures = blocks.comparator_figures((CASES / "model_comp_unresolved.log").read_text(), 1.62)
    assert figures["offset_v"] == pytest.approx(-0.683e-3, abs=1e-6)
