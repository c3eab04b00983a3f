import argparse
import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fuma.characterise import liberty
from fuma.characterise.cells import CellError, cell
from fuma.characterise.leakage import characterise_leakage
from fuma.characterise.spice import Corner, SimulationError
from fuma.characterise.timing import CI, REFERENCE, Cost, Settings, TableError, characterise_pin, pin_states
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
    kind, the_cell, related, corner, netlist, folder, settings = task
    began = time.monotonic()
    if kind == "leakage":
        return task, characterise_leakage(the_cell, corner, netlist, folder), Cost(), time.monotonic() - began
    found, cost = characterise_pin(the_cell, related, corner, netlist, folder, settings=settings)
    return task, found, cost, time.monotonic() - began


def devices(netlist):
    """Transistors of a flat extracted netlist, the part of a run's cost that grows with the cell."""
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")


def cost(task):
    """Side states of the pin times its cell's devices; a leakage task runs no transient."""
    kind, the_cell, related, _, netlist, *_ = task
    return 0 if kind == "leakage" else len(pin_states(the_cell, related)) * devices(netlist)


def longest_first(tasks):
    """The costliest tasks first, in their given order among equals, so that no worker is left with a long pin
    at the end while the others wait."""
    return sorted(tasks, key=cost, reverse=True)


def characterise(names, extracted, lefs, work, limits, workers, settings=CI, only=None):
    """{corner: [(Cell, arcs, leakage)]}, every arc from one input of a cell at a corner in one ngspice process,
    the transients and iterations, and the seconds the tasks took in all."""
    chosen = [corner for corner in corners(limits) if only is None or corner.name in only]
    if only is not None and len(chosen) != len(set(only)):
        raise SimulationError(f"{limits} names no corner {', '.join(sorted(set(only) - {corner.name for corner in chosen}))}")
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
            tasks.append(("leakage", the_cell, None, corner, netlist, base / "leakage", settings))
            for related in the_cell.inputs:
                if any(arc.related == related for arc in the_cell.arcs()):
                    tasks.append(("pin", the_cell, related, corner, netlist, base / related, settings))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(job, longest_first(tasks)))
    found = {corner.name: [] for corner in chosen}
    for corner in chosen:
        for the_cell, _ in cells:
            arcs = {}
            for task, result, *_ in done:
                if task[0] == "pin" and task[1].name == the_cell.name and task[3] == corner:
                    arcs |= result
            order = [(arc.related, arc.pin) for arc in the_cell.arcs()]
            arcs = {key: arcs[key] for key in order}
            leakage = next(result for task, result, *_ in done if task[0] == "leakage" and task[1].name == the_cell.name and task[3] == corner)
            found[corner.name].append((the_cell, arcs, leakage))
    return chosen, found, sum((cost for *_, cost, _ in done), Cost()), sum(seconds for *_, seconds in done)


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
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="only these corners of the limits file")
    parser.add_argument("--reference", action="store_true", help="tight settings: ten times smaller tolerances and 1000 steps a run")
    parser.add_argument("--steps", type=int, help="the least number of time steps a run takes")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    settings = REFERENCE if args.reference else CI
    if args.steps is not None:
        if args.steps < 1:
            parser.error("--steps must be 1 or more")
        settings = Settings(settings.options, args.steps)
    lefs = [path for given in map(Path, args.lef) for path in (sorted(given.glob("*.lef")) if given.is_dir() else [given])]
    began = time.monotonic()
    try:
        chosen, found, cost, seconds = characterise(args.cells, args.extracted, lefs, args.work, args.limits, args.workers,
                                                      settings, args.corners)
    except (CellError, SimulationError, TableError, OSError) as error:
        raise SystemExit(f"characterise: {error}")
    for corner in chosen:
        library = f"{args.prefix}_{corner.name}"
        command = f"{COMMAND} --prefix {args.prefix} {' '.join(args.cells)}"
        print(liberty.write(Path(args.out) / f"{library}.lib", library, corner, found[corner.name], command))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterised {cost.transients} transients of {cost.iterations} Newton iterations at {len(chosen)} corners "
          f"with {args.workers} workers in {time.monotonic() - began:.1f} s, {seconds:.1f} s of tasks and "
          f"{used.ru_utime + used.ru_stime:.1f} s of processor time in all")


if __name__ == "__main__":
    sys.exit(main())
