# ==== post.py =====================================================================================
# figures of the converter benches from their waveforms
# ==================================================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sadc import measure  # noqa: E402

DOUT = [f"v(dout{n})" for n in range(9, -1, -1)]
READ_AFTER_VALID = 15e-9  # DOUT, TAG and VALID change on one edge: read well inside VALID's cycle
LSB_STROBE_BEFORE_VALID = 1  # the LSB strobe rises one cycle before VALID
TOP = ("v(xcore.topp)", "v(xcore.topn)")
TONE_DBFS = -1.0


def read_wave(path):
    """{column name: array} of a wrdata file with a header line of vector names."""
    lines = Path(path).read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise measure.MeasureError(f"{path}: the first line names no vectors")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, n] for n, name in enumerate(names)}


def frames(path, vdd, extra=(), tclk=None):
    """For each VALID: (code, tag, {name: value of each extra column at that time}).

    With tclk, also 'residue_mv', the top plates' differential voltage 1 ns before the LSB strobe: an
    analog figure that moves with each mismatch draw where the codes may not.
    """
    wave = read_wave(path)
    missing = [name for name in ("v(valid)", "v(tag1)", "v(tag0)", *DOUT, *extra, *(TOP if tclk else ()))
               if name not in wave]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    time = wave["time"]
    strobes = measure.strobe_times(time, wave["v(valid)"], vdd, READ_AFTER_VALID)
    if len(strobes) == 0:
        raise measure.MeasureError(f"{path}: VALID never rose")
    codes = measure.codes_at(time, [wave[name] for name in DOUT], strobes, vdd)
    found = []
    for at, code in zip(strobes, codes):
        tag = 2 * measure.bit_from_level(np.interp(at, time, wave["v(tag1)"]), vdd) + measure.bit_from_level(
            np.interp(at, time, wave["v(tag0)"]), vdd)
        values = {name: float(np.interp(at, time, wave[name])) for name in extra}
        if tclk:
            before = at - READ_AFTER_VALID - LSB_STROBE_BEFORE_VALID * tclk - 1e-9
            values["residue_mv"] = 1e3 * float(np.interp(before, time, wave[TOP[0]] - wave[TOP[1]]))
        found.append((code, tag, values))
    return found


def dc(folder, vdd):
    """Six frames; vin is read at VALID, while the source still holds the frame's input."""
    found = frames(folder / "dc_wave.txt", vdd, ("v(vin_diff)",), tclk())
    if len(found) != 6 or any(tag != 0 for _, tag, _ in found):
        raise measure.MeasureError(f"six normal frames expected, found tags {[tag for _, tag, _ in found]}")
    vin = [extra["v(vin_diff)"] for _, _, extra in found]
    codes = [code for code, _, _ in found]
    for v, code, residue in sorted(zip(vin, codes, [extra["residue_mv"] for _, _, extra in found])):
        name = f"{'p' if v > 0 else 'm'}{round(abs(v) / 1.2 * 100):02d}"
        print(f"code_{name} = {code}")
        print(f"residue_{name}_mv = {residue:.3f}")
    figures = measure.dc_figures(vin, codes)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    peak = measure.tone_peak_fs(figures["gain_err_pct"], figures["offset_lsb"], TONE_DBFS)
    print(f"tone_peak_fs = {peak:.4f}")


def testmode(folder, vdd):
    """Test frames: each D0 (tag 01) is followed by D+ (10) and D- (11)."""
    found = frames(folder / "testmode_wave.txt", vdd, tclk=tclk())
    tags = [tag for _, tag, _ in found]
    if len(found) % 3 or tags != [1, 2, 3] * (len(found) // 3) or not found:
        raise measure.MeasureError(f"test frames of tags 1, 2, 3 expected, found {tags}")
    for k in range(0, len(found), 3):
        d0, dplus, dminus = (found[k + n][0] for n in range(3))
        print(f"residue_d0_mv = {found[k][2]['residue_mv']:.3f}")
        step, centre = measure.injected_step(d0, dplus, dminus)
        print(f"d0 = {d0}")
        print(f"dplus = {dplus}")
        print(f"dminus = {dminus}")
        print(f"centre_shift_lsb = {centre:.1f}")
        print(f"step_lsb = {step:.1f}")


def ripple(folder, vdd):
    """The largest move of a rippled code from the quiet first frame's."""
    codes = [code for code, _, _ in frames(folder / "ripple_wave.txt", vdd)]
    if len(codes) < 5:
        raise measure.MeasureError(f"a quiet frame and at least four rippled ones expected, found {len(codes)}")
    print(f"code_quiet = {codes[0]}")
    for code in codes[1:]:
        print(f"code_rippled = {code}")
    shift, _ = measure.worst_shift(codes[0], codes[1:])
    print(f"code_shift_lsb = {shift:.0f}")


def tclk():
    """The clock period of the run, from the last .param tclk (ns) of the deck signoff ran."""
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.sp").read_text()
    found = re.findall(r"(?im)^\.param\b.*\btclk\s*=\s*([0-9.]+)n\b", text)
    if not found:
        raise measure.MeasureError("run.sp gives no .param tclk in ns")
    return float(found[-1]) * 1e-9


def main():
    bench = sys.argv[1] if len(sys.argv) == 2 else ""
    if bench not in ("dc", "testmode", "ripple"):
        sys.exit("usage: post.py dc|testmode|ripple")
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    globals()[bench](folder, vdd)


if __name__ == "__main__":
    main()
