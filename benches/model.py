# ==== model.py ====================================================================================
# command benches of the converter's model: model and model_dc
# ==================================================================================================

import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from sadc import blocks, measure  # noqa: E402
from sadc import model as sadc_model  # noqa: E402

# ---- records -------------------------------------------------------------------------------------
SAMPLES         = 4096
CYCLES_HIGH     = 1987     # 0.485 MHz, near fs/2; odd, so coherent with distinct bins
CYCLES_LOW      = 101      # 24.7 kHz
TONE_DBFS       = -1.0
WINDOW_INPUTS   = 64
WINDOW_SPAN     = 0.1      # share of full scale each side of mid-scale
DC_INPUTS       = 6        # benches/dc.sp's frames


# ---- model bench ---------------------------------------------------------------------------------

def tone_figures(converter, corner, draw, cycles, purpose):
    """Codes and SNDR of one tone at the worst of the ripple's phases against the frame."""
    worst = None
    for index, phase in enumerate(sadc_model.RIPPLE_PHASES):
        rng = np.random.default_rng(sadc_model.noise_seed(corner, draw, f"{purpose}, ripple phase {index}"))
        codes = converter.tone(cycles, SAMPLES, TONE_DBFS, rng=rng, phase=phase)
        sndr = measure.sndr_db(codes, signal_bin=cycles)
        if worst is None or sndr < worst[0]:
            worst = (sndr, codes, phase)
    return worst


def model_bench(env, params):
    folder = env["dir"]
    corner, draw = env["corner"], env["seed"]
    converter = sadc_model.Converter(params)

    # ---- tones ---------------------------------------------------------------------------------
    sndr_high, codes_high, phase_high = tone_figures(converter, corner, draw, CYCLES_HIGH, "tone near fs/2")
    sndr_low, _, _ = tone_figures(converter, corner, draw, CYCLES_LOW, "low tone")
    sfdr = measure.sfdr_db(codes_high, CYCLES_HIGH)
    print(f"sndr_db = {sndr_high:.2f}")
    print(f"sndr_db = {sndr_low:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"enob = {measure.enob(min(sndr_high, sndr_low)):.3f}")

    spectrum = measure.spectrum_dbfs(codes_high)
    with open(folder / "model_spectrum.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["bin", "frequency_hz", "dbfs"])
        for k, level in enumerate(spectrum):
            writer.writerow([k, f"{k / (SAMPLES * sadc_model.TFRAME):.1f}", f"{level:.2f}"])

    # ---- pass window ---------------------------------------------------------------------------
    rng = np.random.default_rng(sadc_model.noise_seed(corner, draw, "pass window"))
    vin = np.linspace(-WINDOW_SPAN, WINDOW_SPAN, WINDOW_INPUTS) * 1.2
    d0, dplus, dminus = converter.test_frame(vin, rng=rng)
    steps = (dplus - dminus) / 2
    print(f"window_lo_lsb = {steps.min():.1f}")
    print(f"window_hi_lsb = {steps.max():.1f}")
    with open(folder / "model_testmode.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["vin_v", "d0", "dplus", "dminus"])
        for row in zip(vin, d0, dplus, dminus):
            writer.writerow([f"{row[0]:.5f}", *row[1:]])

    # ---- static linearity ----------------------------------------------------------------------
    levels = converter.transition_levels()
    inl, dnl = measure.linearity(levels)
    print(f"inl_lsb = {np.max(np.abs(inl)):.3f}")
    print(f"dnl_lsb = {np.nanmax(np.abs(dnl)):.3f}")
    with open(folder / "model_levels.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "transition_v", "inl_lsb", "dnl_lsb"])
        for code, (level, i, d) in enumerate(zip(levels, inl, dnl), start=1):
            writer.writerow([code, f"{level:.6f}", f"{i:.4f}", "" if math.isnan(d) else f"{d:.4f}"])

    params["ripple_phase_near_fs2_s"] = phase_high
    return params


# ---- model_dc bench ------------------------------------------------------------------------------
# The whole-converter dc transient runs the dc bench as it stands, at its own setting (reltol 3e-5,
# benches/dc.sp), whose codes agreed with reltol 1e-5 at the three corners on every draw that was
# compared. The tone transients run at reltol 1e-5 (benches/tone.sp).


def inline(path, root):
    """A bench file's text with its includes resolved: bench includes inlined, cells by absolute
    path, and $ROOT written out (signoff does both for its own decks, not for a command's)."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        found = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if not found:
            lines.append(line)
            continue
        target = (Path(path).parent / found.group(1)).resolve()
        if not target.is_file():
            raise blocks.BlockError(f"{path}: no included file {target}")
        if target.parent == (root / "benches").resolve():
            lines.append(inline(target, root))
        else:
            lines.append(f".include {target}")
    return "\n".join(lines)


def dc_bench(env, params):
    folder = env["dir"]
    deck = folder / "model_dc_transient.sp"
    deck.write_text("\n".join([
        f"* whole-converter dc transient, {env['corner']}, draw {env['seed']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        inline(ROOT / "benches" / "dc.sp", ROOT)]) + "\n")
    blocks.run_deck(deck)

    found = post.frames(folder / "dc_wave.txt", env["vdd"], ("v(vin_diff)",))
    if len(found) != DC_INPUTS or any(tag != 0 for _, tag, _ in found):
        raise blocks.BlockError(f"{DC_INPUTS} normal frames expected, found tags {[tag for _, tag, _ in found]}")
    vin = np.array([extra["v(vin_diff)"] for _, _, extra in found])
    codes = np.array([code for code, _, _ in found])

    converter = sadc_model.Converter(params, noise=False, ripple=False)
    predicted = converter.dc_codes(vin)
    errors = predicted - codes
    params["dc_vin"] = vin.tolist()
    params["dc_codes_transistors"] = codes.tolist()
    params["dc_codes_model"] = predicted.tolist()
    print(f"max_err_lsb = {np.max(np.abs(errors)):.0f}")
    return params


# ---- tone bench ----------------------------------------------------------------------------------
# The whole converter on a coherent tone, then the model on the same record: the input at each fall
# of SMP, its slope, and the input waveform for the hold leakage, with noise and ripple off.

SLOPE_SPAN = 1e-9           # each side of a sampling instant, for the input's slope


def falling_edges(wave, name, level):
    """Times at which a waveform falls through `level`, interpolated between its time points."""
    if name not in wave:
        raise blocks.BlockError(f"the record lacks {name}")
    time, v = wave["time"], wave[name]
    index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    share = (v[index] - level) / (v[index] - v[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def tone_bench(env, params, cycles, samples):
    folder = env["dir"]
    deck = folder / "model_tone_transient.sp"
    deck.write_text("\n".join([
        f"* whole-converter tone of {cycles} cycles in {samples} frames, {env['corner']}, draw {env['seed']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        inline(ROOT / "benches" / "tone.sp", ROOT),
        f".param samples={samples} cycles={cycles}"]) + "\n")
    blocks.run_deck(deck)

    # ---- transistors -----------------------------------------------------------------------------
    path = folder / "tone_wave.txt"
    found = post.frames(path, env["vdd"])
    if len(found) != samples or any(tag != 0 for _, tag, _ in found):
        raise blocks.BlockError(f"{samples} normal frames expected, found {len(found)} with tags "
                                f"{sorted({tag for _, tag, _ in found})}")
    codes = np.array([code for code, _, _ in found])
    wave = post.read_wave(path)
    time = wave["time"]
    falls = falling_edges(post.read_wave(folder / "tone_smp.txt"), "v(smp)", env["vdd"] / 2)
    if falls.size != samples:
        raise blocks.BlockError(f"{falls.size} sampling edges in the record, {samples} frames")

    def source(t):
        return np.interp(t, time, wave["v(inp_src)"]), np.interp(t, time, wave["v(inn_src)"])

    vinp, vinn = source(falls)
    (p_late, n_late), (p_early, n_early) = source(falls + SLOPE_SPAN), source(falls - SLOPE_SPAN)
    slope_p, slope_n = (p_late - p_early) / (2 * SLOPE_SPAN), (n_late - n_early) / (2 * SLOPE_SPAN)

    # ---- model on the same record ----------------------------------------------------------------
    converter = sadc_model.Converter(params, noise=False, ripple=False)
    predicted = converter.convert(vinp, vinn, slope_p, slope_n, source=source, t0=falls)

    for name, record in (("", codes), ("model_", predicted)):
        figures = measure.distortion(record, cycles, harmonics=range(2, 6))
        print(f"{name}sndr_db = {measure.sndr_db(record, signal_bin=cycles):.2f}")
        print(f"{name}sfdr_db = {measure.sfdr_db(record, cycles):.2f}")
        for harmonic in ("h2_dbc", "h3_dbc", "h5_dbc"):
            print(f"{name}{harmonic} = {figures[harmonic]:.2f}")
    gap = measure.sndr_db(predicted, signal_bin=cycles) - measure.sndr_db(codes, signal_bin=cycles)
    print(f"sndr_gap_db = {abs(gap):.2f}")
    print(f"codes_apart = {int(np.count_nonzero(predicted != codes))}")
    print(f"code_err_max_lsb = {int(np.max(np.abs(predicted - codes)))}")

    with open(folder / "tone_record.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["t_sample_s", "vinp_v", "vinn_v", "code", "code_model"])
        for row in zip(falls, vinp, vinn, codes, predicted):
            writer.writerow([f"{row[0]:.12g}", f"{row[1]:.7f}", f"{row[2]:.7f}", row[3], row[4]])
    params["tone_codes_transistors"] = codes.tolist()
    params["tone_codes_model"] = predicted.tolist()
    return params


# ---- entry ---------------------------------------------------------------------------------------

def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    numbers = sys.argv[2:]
    if not (bench in ("model", "dc") and not numbers
            or bench == "tone" and len(numbers) == 2 and all(n.isdigit() for n in numbers)):
        sys.exit("usage: model.py model|dc|tone CYCLES SAMPLES")
    try:
        env = blocks.environment()
        params = blocks.measure(env)
        if bench == "model":
            params = model_bench(env, params)
        elif bench == "dc":
            params = dc_bench(env, params)
        else:
            params = tone_bench(env, params, int(numbers[0]), int(numbers[1]))
    except (blocks.BlockError, sadc_model.ModelError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
    (env["dir"] / "model_params.json").write_text(json.dumps(params, indent=1))


if __name__ == "__main__":
    main()
