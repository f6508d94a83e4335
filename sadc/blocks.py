# ==== blocks.py ===================================================================================
# block runs of the converter for its model
# ==================================================================================================

# A figure that is missing, repeated or garbled raises BlockError, as does an ngspice run that
# exits non-zero or prints an error: ngspice's batch mode exits 0 after most of its own errors.

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"
CORE = ROOT / "cells" / "sadc_core.spice"

BITS = 9                           # plate pairs 8..0
TCLK = 62.5e-9
HOLD_READ_DELAY = 10e-9            # after SMP falls, as the sampler's own benches read it
HELD_INPUTS = 9                    # held.sp: -96 % to +96 % of full scale
RAMP_INPUTS = 5                    # held.sp: ramps through -72 % to +72 %
SLOPE_SPAN = 1e-9                  # each side of a sampling instant, for the input's slope
OFFSET_STEPS = 16                  # comp.sp's bisection, ends first
STROBE_AFTER_EN = 31.25e-9         # a plate moves at CLK's fall; the next strobe is half a period on
PLATE_KS = (256, 32, 16, 1)
ARRAY_NETS = [f"bp{j}" for j in range(8, -1, -1)] + [f"bn{j}" for j in range(8, -1, -1)] + \
             ["dump", "dumn", "calp_bot", "caln_bot"]
ARRAY_TOPS = ("topp", "topn", "calp_top", "caln_top")

# ngspice lines that mean a broken run. Gmin stepping that fails before another method converges
# leaves a good operating point; an operating point taken from a transient does not.
FAILED_LINE = re.compile(r"^\s*(error|fatal)\b|(?<!gmin stepping )\bfailed\b|transient op|"
                         r"timestep too small|singular matrix", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(RuntimeError):
    """A block run failed or gave no figure that can be read."""


# ---- environment ---------------------------------------------------------------------------------

def environment(env=None):
    """The corner, draw and paths that signoff sets for a command bench."""
    env = os.environ if env is None else env
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    found = {"dir": Path(env["SIGNOFF_DIR"]), "header": env["SIGNOFF_HEADER"],
             "netlist": env["SIGNOFF_NETLIST"], "corner": env["SIGNOFF_CORNER"]}
    # The nominal run (no mismatch) sets no seed: it is draw 0 here.
    found["seed"] = _integer(env["SIGNOFF_SEED"], "SIGNOFF_SEED") if env.get("SIGNOFF_SEED") else 0
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP"), ("vref", "SIGNOFF_VREF"),
                      ("vcm", "SIGNOFF_VCM")):
        found[key] = _number(env[name], name)
    return found


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BlockError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{what} is not finite: {text!r}")
    return value


def _integer(text, what):
    value = _number(text, what)
    if value != int(value):
        raise BlockError(f"{what} is not a whole number: {text!r}")
    return int(value)


# ---- decks ---------------------------------------------------------------------------------------

def write_deck(env, body, core=False):
    """Write benches/model/BODY.sp behind the header and netlist; returns the deck's path. The
    netlist holds the kit's buffers that the decks use (the bench's cell list names them), so the
    kit's whole cell library, whose parsing took 3 s a deck, is not read."""
    source = BODIES / f"{body}.sp"
    if not source.is_file():
        raise BlockError(f"no deck body {source}")
    lines = [f"* model block run {body}, {env['corner']}, draw {env['seed']}",
             f".include {env['header']}",
             f".include {env['netlist']}"]
    if core:
        lines.append(f".include {CORE}")
    deck = env["dir"] / f"model_{body}.sp"
    deck.write_text("\n".join(lines) + "\n" + source.read_text())
    return deck


def run_deck(deck):
    """Run one deck in its folder; returns its log text. A non-zero exit or an error line raises."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BlockError(f"{deck.name}: ngspice exited {status} (see {log})")
    bad = [line.strip() for line in text.splitlines() if FAILED_LINE.search(line)]
    if bad:
        raise BlockError(f"{deck.name}: {bad[0]} (see {log})")
    return text


def echoed(text, name):
    """The one value a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"'{name}' printed {len(found)} times, once expected")
    return _number(found[0], name)


def read_table(path, columns):
    """Columns of a wrdata file (first line the vector names) as a {name: array} dict."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path.name}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name}: garbled columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise BlockError(f"{path.name} lacks {', '.join(missing)}")
    return {name: data[:, names.index(name)] for name in columns}


# ---- array ---------------------------------------------------------------------------------------

def array_couplings(text):
    """{net: {top: farads}} of every bottom plate to each top plate of the array alone."""
    found = {}
    for net in ARRAY_NETS:
        found[net] = {}
        for top in ARRAY_TOPS:
            values = re.findall(rf"(?m)^{net} {top} ({NUMBER})\s*$", text)
            if len(values) != 1:
                raise BlockError(f"array: '{net} {top}' printed {len(values)} times, once expected")
            found[net][top] = _number(values[0], f"{net} {top}")
    for j in range(BITS):
        for side, top in (("p", "topp"), ("n", "topn")):
            if not found[f"b{side}{j}"][top] > 0:
                raise BlockError(f"array: plate b{side}{j} does not couple to {top}")
    return found


# ---- core ----------------------------------------------------------------------------------------

def core_figures(text, folder, vdrv_step):
    """Top-plate capacitances and couplings (normal and test mode) and the VDRV step response of the
    held core."""
    figures = {name: echoed(text, name) for name in ("ctp_normal", "ctn_normal", "ctp_test", "ctn_test")}
    for name, value in figures.items():
        if not 1e-12 < value < 1e-10:
            raise BlockError(f"core: {name} = {value:g} F lies outside any sane top plate")
    if not (figures["ctp_test"] > figures["ctp_normal"] and figures["ctn_test"] > figures["ctn_normal"]):
        raise BlockError("core: joining Ccal did not add to the top plates")
    for name in ("sharep_normal", "sharen_normal", "sharep_test", "sharen_test"):
        figures[name] = echoed(text, name)
        if not 0 <= figures[name] < 0.05:
            raise BlockError(f"core: {name} = {figures[name]:g} is no coupling between the top plates")

    wave = read_table(folder / "model_coupling.txt", ("time", "v(xcore.topp)", "v(xcore.topn)", "v(vdrv)"))
    time, vdrv = wave["time"], wave["v(vdrv)"]
    diff = wave["v(xcore.topp)"] - wave["v(xcore.topn)"]
    moved = np.flatnonzero(np.abs(vdrv - vdrv[0]) > 0.5 * vdrv_step)
    if moved.size == 0:
        raise BlockError("core: VDRV never stepped in the coupling run")
    start = time[moved[0]]
    before = diff[time < start - 0.5e-9]
    if before.size == 0:
        raise BlockError("core: no record before the VDRV step")
    after = np.linspace(0, time[-1] - start, 41)
    response = (np.interp(start + after, time, diff) - before[-1]) / vdrv_step
    figures["coupling_t"] = after.tolist()
    figures["coupling_v_per_v"] = response.tolist()
    return figures


# ---- top-plate charge ----------------------------------------------------------------------------
TOPCHARGE_GRID = np.round(np.linspace(-1.2, 1.2, 49), 6)    # differential plate voltage, V


def topcharge_figures(folder):
    """The held core's nonlinear top-plate charge as the plates move apart, as a differential
    voltage: e(x) = [N_P(x) - N_N(x)] / C, where N is each plate's charge less its line through x = 0
    (the part that the plates' capacitance at VCM already counts) and C the mean plate capacitance."""
    wave = read_table(folder / "model_topcharge.txt", ("time", "v(xcore.topp)", "v(xcore.topn)", "i(vtp)", "i(vtn)"))
    time = wave["time"]
    x = wave["v(xcore.topp)"] - wave["v(xcore.topn)"]
    ramp = np.flatnonzero(np.diff(x) > 0)
    if ramp.size < 50 or x[ramp[0]] > TOPCHARGE_GRID[0] + 1e-3 or x[ramp[-1] + 1] < TOPCHARGE_GRID[-1] - 1e-3:
        raise BlockError("topcharge: the plates did not sweep the whole range")
    span = slice(ramp[0], ramp[-1] + 2)
    time, x = time[span], x[span]

    # charge into each plate from its source (a source's current flows out of its + node)
    charge = {}
    for side, name in (("p", "i(vtp)"), ("n", "i(vtn)")):
        current = -wave[name][span]
        charge[side] = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    differential = charge["p"] - charge["n"]

    near = np.abs(x) < 0.05
    if np.count_nonzero(near) < 3:
        raise BlockError("topcharge: too few points near VCM for the plates' capacitance")
    slope, intercept = np.polyfit(x[near], differential[near], 1)
    capacitance = slope               # d(Q_P - Q_N)/dx = (C_P + C_N)/2
    if not 1e-12 < capacitance < 1e-10:
        raise BlockError(f"topcharge: plate capacitance {capacitance:g} F lies outside any sane top plate")
    error = (differential - intercept - slope * x) / capacitance
    return {"topcharge_x": TOPCHARGE_GRID.tolist(),
            "topcharge_v": np.interp(TOPCHARGE_GRID, x, error).tolist()}


# ---- held core -----------------------------------------------------------------------------------

def held_figures(folder, vcm):
    """Held transfer and tracking lag of the whole core. The held inputs give H(x); each ramp's held
    value, below H at the input that the ramp reached as SMP fell, over the ramp's slope, is the lag."""
    wave = read_table(folder / "model_held.txt", ("time", "v(xcore.topp)", "v(xcore.topn)", "v(inp_src)", "v(inn_src)", "v(smp)"))
    time, smp = wave["time"], wave["v(smp)"]
    vin_wave = wave["v(inp_src)"] - wave["v(inn_src)"]
    held_wave = wave["v(xcore.topp)"] - wave["v(xcore.topn)"]
    high = float(np.max(smp))
    if high <= 0:
        raise BlockError("held: SMP never rose")
    index = np.flatnonzero((smp[:-1] > high / 2) & (smp[1:] <= high / 2))
    if index.size != HELD_INPUTS + RAMP_INPUTS:
        raise BlockError(f"held: {index.size} sampling edges, {HELD_INPUTS + RAMP_INPUTS} expected")
    falls = time[index] + (smp[index] - high / 2) / (smp[index] - smp[index + 1]) * (time[index + 1] - time[index])
    if falls[-1] + HOLD_READ_DELAY > time[-1]:
        raise BlockError("held: the record ends before the last hold is read")
    vin = np.interp(falls, time, vin_wave)
    held = np.interp(falls + HOLD_READ_DELAY, time, held_wave)

    steady, ramps = slice(0, HELD_INPUTS), slice(HELD_INPUTS, None)
    if np.any(np.diff(vin[steady]) <= 0) or np.any(np.diff(held[steady]) <= 0):
        raise BlockError("held: the held transfer does not rise with the input")
    slope = (np.interp(falls[ramps] + SLOPE_SPAN, time, vin_wave)
             - np.interp(falls[ramps] - SLOPE_SPAN, time, vin_wave)) / (2 * SLOPE_SPAN)
    if np.any(np.abs(slope) < 1e5):
        raise BlockError("held: a ramp frame's input does not move")
    lag = (np.interp(vin[ramps], vin[steady], held[steady]) - held[ramps]) / slope
    if np.any(np.diff(vin[ramps]) <= 0) or not np.all((-5e-9 < lag) & (lag < 100e-9)):
        raise BlockError("held: the ramps give no plausible tracking lag")
    return {"held_vin": vin[steady].tolist(), "held_v": held[steady].tolist(),
            "held_cm": (np.interp(falls[steady] + HOLD_READ_DELAY, time,
                                  wave["v(xcore.topp)"] + wave["v(xcore.topn)"]) / 2 - vcm).tolist(),
            "lag_x": vin[ramps].tolist(), "lag_s": lag.tolist()}


# ---- sampler -------------------------------------------------------------------------------------

def sampler_figures(folder):
    """On-resistance table of the sampler, and its hold leakage against its input and its plate."""
    ron = read_table(folder / "model_ron.txt", ("vin", "ron"))
    if not np.all(ron["ron"] > 0):
        raise BlockError("sampler: an on-resistance is not positive")
    figures = {"ron_vin": ron["vin"].tolist(), "ron_ohm": ron["ron"].tolist()}

    leak = read_table(folder / "model_leak.txt", ("v(vinl)", "v(topl)", "leak"))
    grid = np.round(np.arange(0, 1.2001, 0.1), 6)
    table = np.full((grid.size, grid.size), np.nan)
    for vin, vtop, current in zip(leak["v(vinl)"], leak["v(topl)"], leak["leak"]):
        i, j = np.flatnonzero(np.isclose(grid, vin, atol=1e-6)), np.flatnonzero(np.isclose(grid, vtop, atol=1e-6))
        if i.size and j.size:
            table[i[0], j[0]] = current
    if np.any(np.isnan(table)):
        raise BlockError("sampler: the leakage sweep misses points of its 0..1.2 V grid")
    figures["leak_grid_v"] = grid.tolist()
    figures["leak_a"] = table.tolist()
    return figures


# ---- comparator ----------------------------------------------------------------------------------

def comparator_figures(text, vdd):
    """Offset (threshold of TP - TN) by the deck's bisection, and the .noise estimate."""
    figures = {name: echoed(text, name) for name in ("t_int", "noise_gain", "noise_v", "offset_v")}
    steps = re.findall(rf"(?m)^offset_step ({NUMBER}) ({NUMBER})\s*$", text)
    if len(steps) != OFFSET_STEPS:
        raise BlockError(f"comparator: {len(steps)} offset steps printed, {OFFSET_STEPS} expected")
    # A step within microvolts of the threshold may leave the latch unresolved when it is read; only
    # the ends must decide cleanly.
    ends = []
    for vd, out in steps[:2]:
        out = _number(out, "offset step output")
        if 0.3 * vdd < out < 0.7 * vdd:
            raise BlockError(f"comparator: output {out:.3f} V between the levels at {vd} V")
        ends.append(out > vdd / 2)
    for vd, out in steps:
        _number(vd, "offset step input")
        _number(out, "offset step output")
    if ends[0] or not ends[1]:
        raise BlockError("comparator: the offset search's ends do not bracket the threshold")
    if not 0 < figures["noise_v"] < 5e-3 or figures["noise_gain"] >= 0 or figures["t_int"] <= 0:
        raise BlockError("comparator: the noise point is not the integration phase")
    return figures


# ---- plate settling ------------------------------------------------------------------------------

def plate_figures(folder):
    """For k = 256, 32, 16, 1: time constant (10-90 %) and the share of the step left at the strobe."""
    names = [f"v(b{side}{k})" for k in PLATE_KS for side in "pn"]
    wave = read_table(folder / "model_plates.txt", ("time", *names))
    time = wave["time"]
    edge = 5e-9
    figures = {"plate_k": list(PLATE_KS), "plate_tau": [], "plate_left": []}
    for k in PLATE_KS:
        taus, lefts = [], []
        for side in "pn":
            v = wave[f"v(b{side}{k})"]
            start, end = v[0], v[-1]
            if abs(end - start) < 0.3:
                raise BlockError(f"plates: b{side}{k} did not move")
            share = (v - start) / (end - start)
            t10, t90 = time[np.argmax(share > 0.1)], time[np.argmax(share > 0.9)]
            if not t90 > t10 > edge:
                raise BlockError(f"plates: no 10-90 % crossing on b{side}{k}")
            taus.append((t90 - t10) / math.log(9))
            lefts.append(abs(1 - float(np.interp(edge + STROBE_AFTER_EN, time, share))))
        figures["plate_tau"].append(max(taus))
        figures["plate_left"].append(max(lefts))
    return figures


# ---- all blocks ----------------------------------------------------------------------------------

VDRV_STEP = 0.05   # core.sp's dstep


def measure(env):
    """Run every block deck at this corner and draw; returns the figures the model uses."""
    folder = env["dir"]
    figures = {"corner": env["corner"], "draw": env["seed"], "vdd": env["vdd"], "temp": env["temp"],
               "vref": env["vref"], "vcm": env["vcm"]}

    text = run_deck(write_deck(env, "array"))
    figures["array"] = array_couplings(text)

    text = run_deck(write_deck(env, "core", core=True))
    figures.update(core_figures(text, folder, VDRV_STEP))

    run_deck(write_deck(env, "topcharge", core=True))
    figures.update(topcharge_figures(folder))

    run_deck(write_deck(env, "held", core=True))
    figures.update(held_figures(folder, env["vcm"]))

    run_deck(write_deck(env, "sampler"))
    figures.update(sampler_figures(folder))

    text = run_deck(write_deck(env, "comp"))
    figures.update(comparator_figures(text, env["vdd"]))

    run_deck(write_deck(env, "plates"))
    figures.update(plate_figures(folder))
    return figures
