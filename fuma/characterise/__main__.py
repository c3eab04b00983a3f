import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fuma.characterise import liberty
from fuma.characterise.cells import CellError, cell
from fuma.characterise.leakage import characterise_leakage
from fuma.characterise.spice import Corner, SimulationError
from fuma.characterise.timing import characterise_arc
from fuma.views.lef import LefError, read_lef, subckt_ports

COMMAND = "python -m fuma.characterise"


def corners(limits):
    table = tomllib.loads(Path(limits).read_text())
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in table.get("corner", [])]
    if not found:
        raise SimulationError(f"{limits} names no corner")
    return found


def area(lefs, name):
    for path in lefs:
        macro = read_lef(path).get(name) if path.is_file() else None
        if macro:
            return round(macro.width * macro.height, 4)
    raise CellError(f"no LEF abstract of {name}")


def job(task):
    kind, the_cell, arc, corner, netlist, folder = task
    if kind == "leakage":
        return task, characterise_leakage(the_cell, corner, netlist, folder)
    return task, characterise_arc(the_cell, arc, corner, netlist, folder)


def cost(task):
    """Transients of a task: every side state of an arc runs the whole table twice; a leakage task runs none."""
    kind, _, arc, *_ = task
    return 0 if kind == "leakage" else len(arc.states)


def longest_first(tasks):
    """The tasks with the most transients first, in their given order among equals, so that no worker is left
    with a long arc at the end while the others wait."""
    return sorted(tasks, key=cost, reverse=True)


def characterise(names, extracted, lefs, work, limits, workers):
    """{corner: [(Cell, arcs, leakage)]}, every arc of a cell at a corner in one ngspice process."""
    chosen = corners(limits)
    cells = []
    for name in names:
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise SimulationError(f"no extracted netlist {netlist}; run signoff extract first")
        try:
            ports = subckt_ports(netlist, name)
        except LefError as error:
            raise CellError(str(error)) from None
        cells.append((cell(name, ports, area(lefs, name)), netlist.resolve()))
    tasks = []
    for corner in chosen:
        for the_cell, netlist in cells:
            base = Path(work) / corner.name / the_cell.name
            tasks.append(("leakage", the_cell, None, corner, netlist, base / "leakage"))
            for arc in the_cell.arcs():
                tasks.append(("arc", the_cell, arc, corner, netlist, base / f"{arc.related}_{arc.pin}"))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(job, longest_first(tasks)))
    found = {corner.name: [] for corner in chosen}
    for corner in chosen:
        for the_cell, _ in cells:
            arcs = {(task[2].related, task[2].pin): result for task, result in done
                    if task[0] == "arc" and task[1].name == the_cell.name and task[3] == corner}
            leakage = next(result for task, result in done if task[0] == "leakage" and task[1].name == the_cell.name and task[3] == corner)
            found[corner.name].append((the_cell, arcs, leakage))
    return chosen, found, len(tasks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Liberty from ngspice runs on extracted cells")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", nargs="+", default=["lef"], help="LEF files or folders that give each cell's size")
    parser.add_argument("--out", default="build/lib", help="folder for PREFIX_CORNER.lib")
    parser.add_argument("--prefix", default="fuma")
    parser.add_argument("--limits", default="signoff/fuma.limits.toml", help="the corners")
    parser.add_argument("--work", default="build/characterise", help="run folders")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    lefs = [path for given in map(Path, args.lef) for path in (sorted(given.glob("*.lef")) if given.is_dir() else [given])]
    began = time.monotonic()
    try:
        chosen, found, count = characterise(args.cells, args.extracted, lefs, args.work, args.limits, args.workers)
    except (CellError, SimulationError, OSError) as error:
        raise SystemExit(f"characterise: {error}")
    for corner in chosen:
        library = f"{args.prefix}_{corner.name}"
        command = f"{COMMAND} --prefix {args.prefix} {' '.join(args.cells)}"
        print(liberty.write(Path(args.out) / f"{library}.lib", library, corner, found[corner.name], command))
    print(f"characterised {count} runs at {len(chosen)} corners with {args.workers} workers in {time.monotonic() - began:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
