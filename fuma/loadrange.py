import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fuma.characterise.__main__ import corners
from fuma.characterise.spice import model_lines, run
from fuma.sizing import ROOT, SizingError, energy_module, read_figures

COMMAND = "python -m fuma.loadrange"
LOADS_FF = (0, 25, 50, 100, 200, 300)
SIDES = ("sized", "unsized")


class RangeError(ValueError):
    pass


def cells_of(bench):
    """Every cell that the bench instantiates, for its includes."""
    table = energy_module().BENCHES[bench]
    return sorted({table["fuma"][0], *(part for part, _ in table["kit"]), "INV_X1"})


def step_for(load):
    """The time of one vector in ns: 1 ns as in the comparison benches, longer under a heavy load so that every
    output settles before the next vector."""
    return 1.0 + load / 50


def pdp(figures):
    """PDP with inputs at one vector a nanosecond in fJ, as the comparison benches give it, whatever the step."""
    return (figures["energy_fj"] + figures["input_fj"]) * figures["delay_ps"] / 1000


def simulate(task):
    bench, load, corner, folder = task
    text = energy_module().deck(bench, load_ff=load, step=step_for(load))
    title, body = text.split("\n", 1)
    extracted = ROOT / "build" / "extracted"
    header = [*model_lines(corner), f".param vdd={corner.vdd:g}",
              *(f".include {extracted / f'{cell}.spice'}" for cell in cells_of(bench))]
    for cell in cells_of(bench):
        if not (extracted / f"{cell}.spice").is_file():
            raise RangeError(f"no extracted netlist of {cell}; run signoff extract first")
    output = run("\n".join([title, *header, body]), folder, "bench")
    try:
        return load, {side: read_figures(output, side) for side in SIDES}
    except SizingError as error:
        raise RangeError(f"load {load} fF: {error}") from None


def crossing(rows, figure):
    """The loads between which figure of the sized side over that of the unsized side first reaches 1, as (last load
    below, first load at or above), None where the ratio stays below 1, or (None, first) where it starts there."""
    if not rows:
        raise RangeError("no load was simulated")
    ordered = sorted(rows, key=lambda row: row[0])
    if len({load for load, _ in ordered}) != len(ordered):
        raise RangeError("a load was simulated twice")
    below = None
    for load, figures in ordered:
        ratio = figure(figures["sized"]) / figure(figures["unsized"])
        if ratio >= 1:
            return below, load
        below = load
    return None


def table(bench, corner, rows):
    lines = [f".. list-table:: {bench} at {corner}", "   :header-rows: 1", "",
             "   * - Added load (fF)", "     - Delay, sized (ps)", "     - Delay, unsized (ps)",
             "     - PDP with inputs, sized (fJ)", "     - PDP with inputs, unsized (fJ)", "     - Ratio"]
    for load, figures in sorted(rows, key=lambda row: row[0]):
        sized, unsized = figures["sized"], figures["unsized"]
        lines += [f"   * - {load:g}", f"     - {sized['delay_ps']:.1f}", f"     - {unsized['delay_ps']:.1f}",
                  f"     - {pdp(sized):.3f}", f"     - {pdp(unsized):.3f}", f"     - {pdp(sized) / pdp(unsized):.3f}"]
    return "\n".join(lines) + "\n"


def describe(rows):
    found = []
    for figure, name in ((pdp, "PDP with inputs"), (lambda figures: figures["delay_ps"], "delay")):
        cross = crossing(rows, figure)
        if cross is None:
            found.append(f"The sized cell has the lower {name} at every load simulated.")
        elif cross[0] is None:
            found.append(f"The sized cell has the higher {name} from the least load simulated, {cross[1]:g} fF.")
        else:
            found.append(f"The sized cell has the lower {name} up to {cross[0]:g} fF of added load, and not at {cross[1]:g} fF.")
    return " ".join(found) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="a sizing bench with a capacitor added on every output, over loads")
    parser.add_argument("bench", choices=["energy_maj3p", "energy_fap"])
    parser.add_argument("--loads", nargs="+", type=float, default=list(LOADS_FF), help="added loads in fF")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--work", default=str(ROOT / "build" / "loadrange"))
    parser.add_argument("--out", help="file for the table and its summary, in reStructuredText")
    args = parser.parse_args(argv)
    if args.workers < 1 or any(load < 0 for load in args.loads):
        parser.error("--workers must be 1 or more and every load 0 or more")
    chosen = [corner for corner in corners(ROOT / "signoff" / "fuma.limits.toml") if corner.name == args.corner]
    if not chosen:
        parser.error(f"no corner {args.corner} in the locked limits")
    began = time.monotonic()
    tasks = [(args.bench, load, chosen[0], Path(args.work) / args.bench / f"{load:g}fF") for load in args.loads]
    try:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            rows = list(pool.map(simulate, tasks))
        text = table(args.bench, args.corner, rows) + "\n" + describe(rows)
    except (RangeError, RuntimeError, OSError) as error:
        raise SystemExit(f"loadrange: {error}")
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    print(f"simulated {len(tasks)} loads with {args.workers} workers in {time.monotonic() - began:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
