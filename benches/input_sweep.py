# ==== input_sweep.py ==============================================================================
# the input section's figures from the source-resistance sweep
# ==================================================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

LSB_MV      = 2400 / 1024
SETTLE_LSB  = 0.25
REFERENCE   = 200.0        # ohm, the pixel buffer the specification assumes
HELD        = ("held_low_far_mv", "held_low_near_mv", "held_high_far_mv", "held_high_near_mv")
PAIRS       = (("held_low_far_mv", "held_low_near_mv"), ("held_high_far_mv", "held_high_near_mv"))
REPORTED    = ("cs_min_pf", "cs_max_pf", "charge_pc", "peak_ma", "kick_mv")
FOLDER      = re.compile(r"^(?P<corner>.+)_rsrc_(?P<ohm>[0-9.]+)$")
FIGURE      = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_run(folder):
    figures = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in HELD + REPORTED if name not in figures]
    if missing:
        raise SystemExit(f"input_sweep: {folder.name} lacks {', '.join(missing)}")
    return figures


def largest_source(by_ohm, error):
    """The largest source up to which error(held figures) stays within 0.25 LSB, or None."""
    largest = None
    for ohm in sorted(by_ohm):
        if error(by_ohm[ohm]) > SETTLE_LSB * LSB_MV:
            break
        largest = ohm
    return largest


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: input_sweep.py RUNS...   (folders of the input bench's runs)")
    runs = defaultdict(dict)
    for parent in sys.argv[1:]:
        for folder in sorted(Path(parent).iterdir()):
            found = FOLDER.match(folder.name)
            if found and folder.is_dir():
                runs[found.group("corner")][float(found.group("ohm"))] = read_run(folder)
    if not runs:
        raise SystemExit(f"input_sweep: no runs in {sys.argv[1]}")

    print("corner, Cs min pF, Cs max pF, charge pC, peak mA, kickback mV, largest source ohm, "
          "largest source ohm (far against near)")
    for corner, by_ohm in sorted(runs.items()):
        if REFERENCE not in by_ohm:
            raise SystemExit(f"input_sweep: {corner} has no {REFERENCE:.0f} ohm run")
        reference = by_ohm[REFERENCE]

        ohms = sorted(by_ohm)
        following = ohms[ohms.index(REFERENCE) + 1]
        largest = largest_source(by_ohm, lambda held: max(abs(held[name] - reference[name])
                                                          for name in HELD))
        settled = largest_source(by_ohm, lambda held: max(abs(held[far] - held[near])
                                                          for far, near in PAIRS))
        if ohms[-1] in (largest, settled):
            raise SystemExit(f"input_sweep: {corner} settles at every swept source; sweep further")

        # a source no larger than the reference: under the next one swept
        largest_text = f"{largest:.0f}" if largest > REFERENCE else f"under {following:.0f}"
        shift = max(abs(by_ohm[following][name] - reference[name]) for name in HELD)
        print(f"{corner}, {reference['cs_min_pf']:.3f}, {reference['cs_max_pf']:.3f}, "
              f"{reference['charge_pc']:.3f}, {reference['peak_ma']:.3f}, {reference['kick_mv']:.1f}, "
              f"{largest_text} ({shift:.2f} mV at the next), {settled:.0f}")


if __name__ == "__main__":
    main()
