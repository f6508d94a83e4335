# ==== plots.py ====================================================================================
# the datasheet's curves from the sign-off runs
# ==================================================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_1v80_27C", "ss_1v62_m40C", "ff_1v98_85C")
FULL_SCALE_V = 2.4
LSB_V = FULL_SCALE_V / 1024
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CODE_NAME = re.compile(r"^code_([pm])(\d\d)$")
SIZE = (6.0, 3.6)


class PlotError(Exception):
    pass


# ---- readers -------------------------------------------------------------------------------------
def figures(log):
    """[(name, value)] of every 'name = number' line of a run's log, in order."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    if not found:
        raise PlotError(f"{log} holds no figures")
    return found


def table(path, columns):
    """Rows of a CSV file with a header, as floats, the first `columns` columns."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise PlotError(f"{path} holds no rows")
    try:
        # an empty cell is a figure with no value (the DNL of the last code)
        data = [[float(value) if value else float("nan") for value in row[:columns]] for row in rows[1:] if row]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if any(len(row) < columns for row in data):
        raise PlotError(f"{path}: fewer than {columns} columns in a row")
    return [list(column) for column in zip(*data)]


def run_folder(runs, bench, where):
    folder = runs / bench / "spec" / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run `make plots`")
    return folder


def worst_model_run(runs):
    """The model run (corner and draw) of the lowest sndr_db, with that figure."""
    folders = sorted((runs / "model" / "spec" / "model").glob("*"))
    if not folders:
        raise PlotError("no model runs: run `make plots`")
    worst = None
    for folder in folders:
        sndr = [value for name, value in figures(folder / "command.log") if name == "sndr_db"]
        if not sndr:
            raise PlotError(f"{folder}: no sndr_db")
        if worst is None or min(sndr) < worst[1]:
            worst = (folder, min(sndr))
    return worst


# ---- plots ---------------------------------------------------------------------------------------
def dc_codes(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for name, value in figures(run_folder(runs, "dc", corner) / "post.log"):
            match = CODE_NAME.match(name)
            if match:
                sign = 1 if match.group(1) == "p" else -1
                points.append((sign * int(match.group(2)) / 100 * FULL_SCALE_V / 2, value))
        if len(points) != 6:
            raise PlotError(f"dc at {corner}: {len(points)} codes, six expected")
        points.sort()
        axes.plot([v for v, _ in points], [c for _, c in points], "o-", label=corner)
    ideal = [-1.2, 1.2]
    axes.plot(ideal, [512 + v / LSB_V for v in ideal], "k:", label="ideal")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code")
    axes.set_title("DC codes, transistors with the extracted array")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "sadc_dc_codes.png")


def spectrum(folder, sndr, out):
    bins, frequency, level = table(folder / "model_spectrum.csv", 3)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([f / 1e3 for f in frequency], level, lw=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(f"model spectrum, {folder.name}, SNDR {sndr:.1f} dB")
    axes.grid(True, alpha=0.3)
    save(figure, out / "sadc_model_spectrum.png")


def linearity(folder, out):
    code, _, inl, dnl = table(folder / "model_levels.csv", 4)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    top.plot(code, dnl, lw=0.7)
    top.set_ylabel("DNL (LSB)")
    top.grid(True, alpha=0.3)
    bottom.plot(code, inl, lw=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"model INL and DNL, {folder.name}")
    save(figure, out / "sadc_model_inl_dnl.png")


def testmode(runs, folder, out):
    _, d0, dplus, dminus = table(folder / "model_testmode.csv", 4)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(d0, [(p - m) / 2 for p, m in zip(dplus, dminus)], ".",
              ms=3, label=f"model, {folder.name}")
    for corner in CORNERS:
        printed = figures(run_folder(runs, "testmode", corner) / "post.log")
        steps = [value for name, value in printed if name == "step_lsb"]
        d0s = [value for name, value in printed if name == "d0"]
        if not steps or len(steps) != len(d0s):
            raise PlotError(f"testmode at {corner}: no step_lsb, or not one a D0")
        axes.plot(d0s, steps, "s", label=f"transistors, {corner}")
    axes.axhspan(29, 35, color="0.9", zorder=0, label="test_step limits")
    axes.set_xlabel("D0 (code of the input)")
    axes.set_ylabel("(D+ - D-)/2 (LSB)")
    axes.set_title("test-mode step against input")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "sadc_testmode.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# ---- main ----------------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("build/plots"))
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        dc_codes(args.runs, args.out)
        folder, sndr = worst_model_run(args.runs)
        spectrum(folder, sndr, args.out)
        linearity(folder, args.out)
        testmode(args.runs, folder, args.out)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
