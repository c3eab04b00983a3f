import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from fuma import kitdrc
from fuma.characterise.__main__ import corners
from fuma.characterise.spice import model_lines, run
from fuma.draw import draw_cell
from fuma.stick import read_netlist
from fuma.template import max_widths

COMMAND = "python -m fuma.sizing"
ROOT = Path(__file__).resolve().parents[1]

# the cells the loop sizes: the bench that measures them, the width groups it may change, and the sized cell;
# a candidate takes the bench's sized side, whose PDP counts what the drivers spend on the cell's inputs
TARGETS = {
    "FA_X1": {"bench": "energy_fap", "groups": ("carry", "sum", "output"), "name": "FAP_X1"},
    "MAJ3_X1": {"bench": "energy_maj3p", "groups": ("gate", "output"), "name": "MAJ3P_X1"},
}
SIDE = "sized"
# a round scales each group's NMOS and PMOS together, then its PMOS alone
SCALES = (0.75, 1.25, 1.5)
RATIOS = (0.8, 1.25)
CANDIDATES = 150
# widths stay on the 5 nm grid, at least the floor below which an NMOS beside a rail contact widens the cell, and
# within two fingers of the template
FINGERS = 2
NARROWEST = 0.37
FIGURES = ("power_uw", "delay_ps", "pdp_fj", "energy_fj", "input_fj", "cell_pdp_fj")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    number: int
    widths: tuple
    figures: tuple = ()
    failure: str = ""

    @property
    def pdp(self):
        return dict(self.figures)["pdp_fj"] if self.figures else math.inf


def energy_module():
    spec = importlib.util.spec_from_file_location("energy", ROOT / "benches" / "energy.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def snap(value):
    return float(round(Decimal(str(value)) * 200) / 200)


def limits():
    """(least, greatest) width in um of an NMOS and of a PMOS."""
    wn, wp = max_widths()
    return {"wn": (NARROWEST, round(FINGERS * wn, 3)), "wp": (NARROWEST, round(FINGERS * wp, 3))}


def check_widths(widths):
    """Refuse widths off the 5 nm grid or outside the limits."""
    bounds = limits()
    for key, value in widths:
        kind = key.rsplit(".", 1)[1]
        if kind not in bounds:
            raise SizingError(f"{key} is no NMOS or PMOS width")
        low, high = bounds[kind]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SizingError(f"{key} = {value} um lies outside {low} to {high} um")
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise SizingError(f"{key} = {value} um is off the 5 nm grid")


def neighbours(widths, groups):
    """The candidates of one round around widths, in a fixed order."""
    base = dict(widths)
    found = []
    for group in groups:
        for scale in SCALES:
            found.append({**base, f"{group}.wn": snap(base[f"{group}.wn"] * scale),
                          f"{group}.wp": snap(base[f"{group}.wp"] * scale)})
        for ratio in RATIOS:
            found.append({**base, f"{group}.wp": snap(base[f"{group}.wp"] * ratio)})
    return [tuple(sorted(candidate.items())) for candidate in found]


def choose(results):
    """The result with the least PDP; a failed one never, and ties go to the lower number."""
    good = [result for result in results if not result.failure and math.isfinite(result.pdp) and result.pdp > 0]
    if not good:
        raise SizingError("no candidate drew, extracted and simulated")
    return min(good, key=lambda result: (result.pdp, result.number))


def read_figures(text, side):
    """{figure: value} of the bench's side; every figure once, as a finite positive number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"{side}_(\w+) = (.*)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SizingError(f"the bench printed {line.strip()!r}, which is no number") from None
        if match[1] in found:
            raise SizingError(f"the bench printed {side}_{match[1]} twice")
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"the bench printed {side}_{match[1]} = {value}")
        found[match[1]] = value
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise SizingError(f"the bench printed no {side}_{missing[0]}")
    return found


def config(folder, name, ports):
    path = folder / "sizing.toml"
    relative = folder.relative_to(ROOT)
    path.write_text("\n".join([
        'include = "signoff/fuma.limits.toml"',
        f'name = "sizing-{name}"',
        "",
        "[library]",
        f'cells = ["{name}"]',
        f'layout = "{relative}/{{cell}}.gds"',
        f'schematic = "{relative}/{{cell}}.spice"',
        "",
        "[[cell]]",
        f'name = "{name}"',
        f'ports = "{" ".join(ports)}"',
        "",
    ]))
    return path


def evaluate(task):
    """Write the netlist, draw, extract and simulate one candidate in its own folder."""
    cell, number, widths, folder, corner, python = task
    name = f"{cell}_C{number:03d}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_widths(widths)
        command = [python, "-m", "fuma.circuits", str(folder), cell, "--name", name]
        command += [argument for key, value in widths for argument in ("--set", f"{key}={value}")]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode:
            raise SizingError(f"the generator refused: {result.stderr.strip().splitlines()[-1:]}")
        spice = folder / f"{name}.spice"
        draw_cell(spice, folder / f"{name}.gds")
        ports = read_netlist(spice).ports
        extracted = ROOT / "build" / "extracted" / f"{name}.spice"
        extracted.unlink(missing_ok=True)
        result = subprocess.run(["signoff", "extract", str(config(folder, name, ports).relative_to(ROOT)), name],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode or not extracted.is_file():
            raise SizingError(f"signoff extract failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
        bench = TARGETS[cell]["bench"]
        deck = energy_module().deck(bench, cell=name, reference=False)
        title, body = deck.split("\n", 1)
        header = [*model_lines(corner), f".param vdd={corner.vdd:g}", f".include {extracted}",
                  f".include {ROOT / 'build' / 'extracted' / 'INV_X1.spice'}"]
        text = run("\n".join([title, *header, body]), folder / "bench", "bench")
        figures = read_figures(text, SIDE)
    except Exception as error:
        # a crash fails the candidate alone, with its kind, and is never ranked
        text = str(error).replace("\n", " ")
        return Result(number, widths, failure=text if isinstance(error, (ValueError, RuntimeError)) else f"{type(error).__name__}: {text}")
    return Result(number, widths, tuple(sorted(figures.items())))


def clean(cell, results, work):
    """The results with the least-PDP candidates run through the kit's DRC deck in turn, a dirty one marked failed,
    until one is clean; that one is chosen."""
    results = list(results)
    while True:
        best = choose(results)
        name = f"{cell}_C{best.number:03d}"
        folder = work / cell / f"c{best.number:03d}"
        try:
            found = kitdrc.run(folder / f"{name}.gds", name, folder / "drc")
        except (kitdrc.DrcError, OSError, subprocess.TimeoutExpired) as error:
            found = {"no verdict": [str(error)]}
        if not found:
            return results, best
        failure = "kit DRC: " + ", ".join(f"{rule} ({len(places)})" for rule, places in sorted(found.items()))
        results[best.number] = Result(best.number, best.widths, failure=failure)


def base_widths(cell, python):
    result = subprocess.run([python, "-m", "fuma.circuits", "build/spice", cell, "--show"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise SizingError(f"{cell}: the generator gave no widths: {result.stderr.strip()}")
    return tuple(sorted(json.loads(result.stdout)[cell].items()))


def within(widths):
    try:
        check_widths(widths)
    except SizingError:
        return False
    return True


def search(cell, workers, python, work, count=CANDIDATES):
    """Every result of a deterministic search from the unsized widths, at most count candidates, and why it
    stopped. A neighbour outside the width limits is no candidate."""
    corner = next(corner for corner in corners(ROOT / "signoff" / "fuma.limits.toml") if corner.process == "tt")
    groups = TARGETS[cell]["groups"]
    queue = [base_widths(cell, python)]
    results, seen = [], set()
    reason = "no neighbour was left to try"
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while queue:
            if len(results) >= count:
                reason = f"it reached the count of {count} candidates"
                break
            batch = []
            waiting = [widths for widths in dict.fromkeys(queue) if widths not in seen]
            for widths in waiting[:count - len(results)]:
                seen.add(widths)
                batch.append(widths)
            tasks = [(cell, len(results) + k, widths, str(work / cell / f"c{len(results) + k:03d}"), corner, python)
                     for k, widths in enumerate(batch)]
            results += list(pool.map(evaluate, tasks))
            best = choose(results)
            queue = [widths for widths in neighbours(best.widths, groups) if widths not in seen and within(widths)]
            if len(batch) < len(waiting):
                reason = f"it reached the count of {count} candidates"
                break
            if best.number < len(results) - len(batch):
                reason = "a whole round found nothing better"
                break
    return results, reason


def write_sizes(path, chosen, command):
    lines = [f"# written by {command}; the chosen widths of each sized cell, in um", ""]
    for cell, result in chosen.items():
        lines += [f"[{TARGETS[cell]['name']}]", f'base = "{cell}"']
        lines += [f'"{key}" = {value}' for key, value in result.widths]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def write_record(path, records, chosen, command, seconds, reasons):
    lines = ["Sizing record", "=============", "",
             f"This file is written by ``{command}``. Each candidate was drawn, extracted by ``signoff extract`` and "
             "simulated alone on the sized side of its energy bench at the typical corner (FO4 loads, every ordered pair "
             "of input vectors). Its PDP counts the energy that the drivers spend on the cell's inputs, and the chosen "
             "one has the least PDP of those that pass the kit's DRC deck, which is run on the best candidates in turn "
             "until one is clean. A candidate that failed to draw, extract, simulate or pass that deck is listed with its "
             "reason and never chosen.", ""]
    for cell, results in records.items():
        keys = [key for key, _ in results[0].widths]
        name = TARGETS[cell]["name"]
        title = f"{cell} (chosen as {name}: candidate {chosen[cell].number})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Candidate", *(f"     - {key} (um)" for key in keys),
                  "     - Delay (ps)", "     - Energy (fJ)", "     - Input energy (fJ)", "     - PDP (fJ)"]
        for result in results:
            figures = dict(result.figures)
            lines.append(f"   * - {result.number}")
            lines += [f"     - {value:g}" for _, value in result.widths]
            if result.failure:
                lines += ["     - failed", "     - failed", "     - failed", f"     - {result.failure[:120]}"]
            else:
                lines += [f"     - {figures['delay_ps']:.1f}", f"     - {figures['energy_fj']:.2f}",
                          f"     - {figures['input_fj']:.2f}", f"     - {figures['pdp_fj']:.3f}"]
        lines += ["", f"The search stopped after {len(results)} candidates because {reasons[cell]}.", ""]
    lines += [f"The search took {seconds:.0f} s.", ""]
    Path(path).write_text("\n".join(lines))


def compare_sizes(path, chosen):
    """The differences between the sized cells in the file at path and the chosen results, as lines; a missing or
    garbled file raises SizingError."""
    try:
        expected = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"no committed choice to compare with: {error}") from None
    rebuilt = {TARGETS[cell]["name"]: {"base": cell, **dict(result.widths)} for cell, result in chosen.items()}
    differences = []
    for name in sorted(set(expected) | set(rebuilt)):
        if name not in rebuilt:
            differences.append(f"{name} is in {path} but was not sized in this run")
        elif name not in expected:
            differences.append(f"{name} was sized but is not in {path}")
        else:
            for key in sorted(set(expected[name]) | set(rebuilt[name])):
                if expected[name].get(key) != rebuilt[name].get(key):
                    differences.append(f"{name} {key}: {expected[name].get(key)} in {path}, {rebuilt[name].get(key)} rebuilt")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size cells for the least PDP on their energy benches")
    parser.add_argument("cells", nargs="+", choices=sorted(TARGETS), metavar="CELL")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--count", type=int, default=CANDIDATES, help="candidates a cell at most")
    parser.add_argument("--hdl21", default=str(ROOT / ".venv" / "hdl21" / "bin" / "python"), help="python of the Hdl21 venv")
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"), help="run folders, inside the project")
    parser.add_argument("--sizes", default=str(ROOT / "fuma" / "circuits" / "sized.toml"))
    parser.add_argument("--record", default=str(ROOT / "doc" / "sizing.rst"))
    parser.add_argument("--expect", help="fail unless the choice equals the sized cells in this file")
    args = parser.parse_args(argv)
    if args.workers < 1 or args.count < 1:
        parser.error("--workers and --count must be 1 or more")
    if not Path(args.work).resolve().is_relative_to(ROOT):
        parser.error(f"--work must lie inside {ROOT}, because signoff reads the candidates' paths from there")
    began = time.monotonic()
    records, chosen, reasons = {}, {}, {}
    command = f"{COMMAND} --count {args.count} {' '.join(args.cells)}"
    try:
        for cell in args.cells:
            results, reasons[cell] = search(cell, args.workers, args.hdl21, Path(args.work).resolve(), args.count)
            records[cell], chosen[cell] = clean(cell, results, Path(args.work).resolve())
            print(f"{cell}: {len(records[cell])} candidates, chose {chosen[cell].number}, PDP {chosen[cell].pdp:.4g} fJ")
    except SizingError as error:
        raise SystemExit(f"sizing: {error}")
    write_sizes(args.sizes, chosen, command)
    write_record(args.record, records, chosen, command, time.monotonic() - began, reasons)
    print(f"sized {len(chosen)} cells with {args.workers} workers in {time.monotonic() - began:.1f} s")
    if args.expect:
        try:
            differences = compare_sizes(args.expect, chosen)
        except SizingError as error:
            raise SystemExit(f"sizing: {error}")
        if differences:
            raise SystemExit("sizing: the choice differs from " + args.expect + ":\n  " + "\n  ".join(differences))
        print(f"the choice equals {args.expect}")


if __name__ == "__main__":
    sys.exit(main())
