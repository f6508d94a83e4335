# ==== post_sampler.py =============================================================================
# figures of the sampler's hold and tone benches
# ==================================================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import post  # noqa: E402
from sadc import measure  # noqa: E402

HOLD_READ_DELAY = 10e-9  # after SMP falls; the gates are off well within it at every corner
SWITCH_OFF_SHARE = 0.1   # a gate counts as off within this share of AVDD from its rail
STEP_START_V = 5e-3      # the input step has begun once the source moves this far


def deck_param(name):
    """A plain number given to a .param of the deck that signoff ran (the last one wins)."""
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.sp").read_text()
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([-+0-9.e]+)(?=\s|$)", text)
    if not found:
        raise measure.MeasureError(f"run.sp gives no numeric .param {name}")
    return float(found[-1])


def falling_edges(time, wave, delay):
    """Times `delay` after each fall of a waveform through half of its highest level."""
    level = float(np.max(wave))
    if level <= 0:
        raise measure.MeasureError("the waveform never rises")
    return measure.strobe_times(time, level - wave, level, delay)


# ---- sample_tone ---------------------------------------------------------------------------------

def sample_tone(folder):
    wave = post.read_wave(folder / "sample_tone_wave.txt")
    missing = [name for name in ("v(smp)", "v(topp)", "v(topn)") if name not in wave]
    if missing:
        raise measure.MeasureError(f"sample_tone_wave.txt lacks {', '.join(missing)}")
    time = wave["time"]

    reads = falling_edges(time, wave["v(smp)"], HOLD_READ_DELAY)
    count, cycles = deck_param("samples"), deck_param("cycles")
    if len(reads) != count:
        raise measure.MeasureError(f"{len(reads)} sampling edges in the record, the deck asks {count:g}")
    held = np.interp(reads, time, wave["v(topp)"] - wave["v(topn)"])

    figures = measure.distortion(held, cycles)
    print(f"amplitude_v = {figures['amplitude']:.5f}")
    for name in ("h2_dbc", "h3_dbc", "h5_dbc", "thd_dbc"):
        print(f"{name} = {figures[name]:.2f}")


# ---- hold ----------------------------------------------------------------------------------------

def fall_times(time, wave):
    """Times at which a waveform falls through half of its highest level, interpolated."""
    level = float(np.max(wave)) / 2
    index = np.flatnonzero((wave[:-1] > level) & (wave[1:] <= level))
    return np.array([np.interp(level, [wave[i + 1], wave[i]], [time[i + 1], time[i]]) for i in index])


def switch_off_time(time, gates_n, gp, after, avdd):
    """First time after `after` at which both NMOS gates are low and the PMOS gate high."""
    low = np.all([gate < SWITCH_OFF_SHARE * avdd for gate in gates_n], axis=0)
    off = (time > after) & low & (gp > (1 - SWITCH_OFF_SHARE) * avdd)
    if not np.any(off):
        raise measure.MeasureError(f"the sampling switch never opened after {after:g} s")
    return float(time[np.argmax(off)])


def hold(folder, vdd):
    found = post.frames(folder / "hold_wave.txt", vdd, tclk=post.tclk())
    if len(found) != 4 or any(tag != 0 for _, tag, _ in found):
        raise measure.MeasureError(f"four normal frames expected, found tags {[tag for _, tag, _ in found]}")
    codes = [code for code, _, _ in found]

    # A clipped code cannot show a move.
    if any(code in (0, 2**measure.BITS - 1) for code in codes):
        raise measure.MeasureError(f"a code sits at the end of the range: {codes}")

    # Time the sampling clock edge, SMP at the core, the switch opening and the input's step.
    path = folder / "hold_gates.txt"
    wave = post.read_wave(path)
    names = ("v(clk)", "v(smp)", "v(inp_src)", "v(xcore.xsmp.gnp)", "v(xcore.xsmp.gnn)", "v(xcore.xsmp.gp)")
    missing = [name for name in names if name not in wave]
    if missing:
        raise measure.MeasureError(f"{path.name} lacks {', '.join(missing)}")
    time, source = wave["time"], wave["v(inp_src)"]
    avdd = float(np.max(wave["v(xcore.xsmp.gp)"]))
    edges, clocks = fall_times(time, wave["v(smp)"]), fall_times(time, wave["v(clk)"])
    if len(edges) != 4:
        raise measure.MeasureError(f"four sampling edges expected, found {len(edges)}")
    delays, releases, margins = [], [], []
    for frame in (1, 3):
        if not np.any(clocks <= edges[frame]):
            raise measure.MeasureError(f"no clock edge before sampling edge {frame}")
        clock = float(clocks[clocks <= edges[frame]][-1])
        delays.append(edges[frame] - clock)
        gates_n = (wave["v(xcore.xsmp.gnp)"], wave["v(xcore.xsmp.gnn)"])
        opened = switch_off_time(time, gates_n, wave["v(xcore.xsmp.gp)"], edges[frame], avdd)
        before = np.interp(clock, time, source)
        moved = (time > clock) & (np.abs(source - before) > STEP_START_V)
        if not np.any(moved):
            raise measure.MeasureError(f"the input does not step after sampling edge {frame}")
        release = float(time[np.argmax(moved)])
        releases.append(release - clock)
        margins.append(release - opened)

    # The logic must take at least its budget from CLK's falling edge to SMP at the core.
    budget = deck_param("tlogic")
    if min(delays) < budget:
        raise measure.MeasureError(f"CLK's falling edge to SMP takes {min(delays) * 1e9:.2f} ns, "
                                   f"less than the logic's budget of {budget * 1e9:.2f} ns")
    print(f"clk_to_smp_ns = {min(delays) * 1e9:.2f}")
    print(f"clk_to_step_ns = {min(releases) * 1e9:.2f}")
    print(f"open_to_step_ns = {min(margins) * 1e9:.2f}")

    for name, (code, _, extra) in zip(("held_m90", "stepped_up", "held_p90", "stepped_down"), found):
        print(f"code_{name} = {code}")
        print(f"residue_{name}_mv = {extra['residue_mv']:.3f}")
    move, _ = max(measure.worst_shift(codes[0], [codes[1]]), measure.worst_shift(codes[2], [codes[3]]))
    print(f"move_lsb = {move:.0f}")

    # below one code: the residue before the LSB strobe moves with the held charge
    fine = [abs(code_step - code_held + (step["residue_mv"] - held["residue_mv"]) / (1e3 * measure.LSB_V))
            for (code_held, _, held), (code_step, _, step) in ((found[0], found[1]), (found[2], found[3]))]
    print(f"move_fine_lsb = {max(fine):.3f}")


def main():
    bench = sys.argv[1] if len(sys.argv) == 2 else ""
    if bench not in ("hold", "sample_tone"):
        sys.exit("usage: post_sampler.py hold|sample_tone")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if bench == "hold":
        hold(folder, float(os.environ["SIGNOFF_VDD"]))
    else:
        sample_tone(folder)


if __name__ == "__main__":
    main()
