import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# the reference run: Newton and truncation tolerances ten times tighter
REFERENCE_OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.15"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no ihp-sg13g2 device models under {root}")
    return kit


def model_lines(corner):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"corner {corner.name}: no MOS section for process {corner.process}")
    return [f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def spiceinit():
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled OSDI models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]) + "\n"


def run(deck, folder, name, timeout=600):
    """Run one ngspice process in its own folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {folder / name}.sp") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    return result.stdout


def records(text, keys, fields):
    """{key: [numbers]} from lines 'R key value...'; every key must be there once, with fields numbers (one count
    for every key, or {key: count})."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "R":
            continue
        key, values = words[1] if len(words) > 1 else "", words[2:]
        expected = fields.get(key) if isinstance(fields, dict) else fields
        if expected is None:
            raise SimulationError(f"ngspice printed results that were not asked for: {key}")
        if len(values) != expected:
            raise SimulationError(f"a measurement failed: a result line has {len(values)} values, not {expected}: {line!r}")
        if not all(NUMBER.fullmatch(value) for value in values):
            raise SimulationError(f"a measurement failed or is no number: {line!r}")
        if key in found:
            raise SimulationError(f"the result {key} was printed twice")
        found[key] = [float(value) for value in values]
    missing = [key for key in keys if key not in found]
    if missing:
        raise SimulationError(f"ngspice printed no result for {len(missing)} of {len(keys)} runs, first {missing[0]}")
    unknown = [key for key in found if key not in keys]
    if unknown:
        raise SimulationError(f"ngspice printed results that were not asked for: {unknown[0]}")
    if any(not math.isfinite(value) for values in found.values() for value in values):
        raise SimulationError("a result is not finite")
    return found


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
