import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

COMMAND = "python -m fuma.droute"
# a marker belongs to a pin whose Metal1 comes within M2.b of it, because the pads of the router's vias stand
# over the pins and the marker fills the gap beside such a pad
HALO = 0.21
ORIENTATIONS = {"R0", "MX", "MY", "R180"}
# a Recheck marker is an area the router left to check again, not a violation
RECHECK = "Recheck"
# cell-and-pin groups of at least this many markers are listed one by one
LISTED = 3


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Marker:
    kind: str
    layer: str
    box: tuple
    nets: tuple
    instances: tuple


@dataclass(frozen=True)
class PinShape:
    instance: str
    master: str
    pin: str
    net: str
    layer: str
    box: tuple


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} {path}")
    return path.read_text()


def passes(log_path):
    """Violation counts after each detailed-routing pass of a route log, in order."""
    counts, started = [], 0
    for line in read_text(log_path, "detailed-route log").splitlines():
        if re.search(r"DRT-0195\] Start \d+(st|nd|rd|th) .*iteration", line):
            started += 1
        found = re.search(r"DRT-0199\]\s+Number of violations = (\d+)\.", line)
        if found:
            counts.append(int(found[1]))
    if not counts:
        raise ReportError(f"{log_path}: no detailed-routing pass")
    if started != len(counts):
        raise ReportError(f"{log_path}: {started} passes started and {len(counts)} counted")
    return counts


def markers(report_path):
    """The markers of a detailed-route DRC report."""
    found = []
    entry = None
    for number, line in enumerate(read_text(report_path, "DRC report").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if entry is not None:
                raise ReportError(f"{report_path}:{number}: a marker without its box")
            entry = {"kind": text.split(":", 1)[1].strip(), "nets": [], "instances": []}
        elif text.startswith("srcs:") and entry is not None:
            for source in text.split(":", 1)[1].split():
                kind, _, name = source.partition(":")
                if kind == "net":
                    entry["nets"].append(name)
                elif kind in ("inst", "iterm", "bterm", "obs"):
                    entry["instances"].append(name.split("/")[0])
                else:
                    raise ReportError(f"{report_path}:{number}: unknown source {source!r}")
        elif text.startswith("congestion information:") and entry is not None:
            continue
        elif text.startswith("bbox") and entry is not None:
            box = re.fullmatch(r"bbox = \(\s*([-\d.]+),\s*([-\d.]+)\s*\) - \(\s*([-\d.]+),\s*([-\d.]+)\s*\) on Layer (\S+)",
                               text)
            if not box:
                raise ReportError(f"{report_path}:{number}: unreadable box {text!r}")
            coordinates = tuple(float(value) for value in box.groups()[:4])
            found.append(Marker(entry["kind"], box[5], coordinates, tuple(entry["nets"]), tuple(entry["instances"])))
            entry = None
        else:
            raise ReportError(f"{report_path}:{number}: unreadable line {text!r}")
    if entry is not None:
        raise ReportError(f"{report_path}: the last marker has no box")
    return found


def place(box, orientation, x, y, width, height):
    """A master's box placed with its lower left at (x, y) in one of the row orientations."""
    left, bottom, right, top = box
    if orientation in ("MY", "R180"):
        left, right = width - right, width - left
    if orientation in ("MX", "R180"):
        bottom, top = height - top, height - bottom
    return (round(x + left, 4), round(y + bottom, 4), round(x + right, 4), round(y + top, 4))


def pin_shapes(dump_path):
    """Placed pin shapes from the dump of block/dense/pins.tcl."""
    instances, shapes = {}, []
    for number, line in enumerate(read_text(dump_path, "pin dump").splitlines(), 1):
        words = line.split()
        try:
            if words and words[0] == "inst" and len(words) == 8:
                if words[3] not in ORIENTATIONS:
                    raise ReportError(f"{dump_path}:{number}: orientation {words[3]} is not a row orientation")
                instances[words[1]] = (words[2], words[3], *(float(value) for value in words[4:]))
            elif words and words[0] == "pin" and len(words) == 9:
                master, orientation, x, y, width, height = instances[words[1]]
                box = place(tuple(float(value) for value in words[5:]), orientation, x, y, width, height)
                shapes.append(PinShape(words[1], master, words[2], words[3], words[4], box))
            else:
                raise ReportError(f"{dump_path}:{number}: unreadable line {line!r}")
        except KeyError:
            raise ReportError(f"{dump_path}:{number}: pin of an instance not listed before it") from None
        except ValueError as error:
            if isinstance(error, ReportError):
                raise
            raise ReportError(f"{dump_path}:{number}: unreadable number in {line!r}") from None
    if not shapes:
        raise ReportError(f"{dump_path}: no pin shape")
    return shapes


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


def touched(marker, shapes, halo=HALO):
    """(master, pin) of each instance pin whose shapes come within halo of the marker, on the marker's nets, or on
    the instances it names where it names no net."""
    found = set()
    for shape in shapes:
        if marker.nets:
            if shape.net not in marker.nets:
                continue
        elif shape.instance not in marker.instances:
            continue
        if distance(shape.box, marker.box) <= halo + 1e-9:
            found.add((shape.instance, shape.master, shape.pin))
    return sorted({(master, pin) for _, master, pin in found})


def by_pin(found, shapes, halo=HALO):
    """Marker counts by (master, pin), most first; a marker that touches pins of two cells counts for each, and one
    that touches none counts as ('-', '-')."""
    counts = Counter()
    for marker in found:
        for key in touched(marker, shapes, halo) or [("-", "-")]:
            counts[key] += 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def by_kind(found):
    counts = Counter((marker.kind, marker.layer) for marker in found)
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def split(found):
    """Violations and Recheck markers apart."""
    return [marker for marker in found if marker.kind != RECHECK], [marker for marker in found if marker.kind == RECHECK]


def by_source(marker):
    """What a marker stands against: a cell's own shapes where it names an instance, else two nets, one net or none."""
    if marker.instances:
        return "against a cell's own shapes"
    if len(marker.nets) > 1:
        return "between two nets"
    return "of one net alone" if marker.nets else "with no source"


SOURCES = ("against a cell's own shapes", "between two nets", "of one net alone", "with no source")


def listed(groups, least=LISTED):
    """Groups of at least least markers, and the count of markers and of groups left over."""
    shown = [(key, count) for key, count in groups if count >= least]
    rest = [count for _, count in groups if count < least]
    return shown, sum(rest), len(rest)


def later_passes(prefix, counts):
    """Markers of every pass after the first, from the reports PREFIX-1.rpt onwards, each held to the log's count."""
    found = []
    for number, count in enumerate(counts[1:], 1):
        path = Path(f"{prefix}-{number}.rpt")
        markers_of_pass = markers(path)
        if len(markers_of_pass) != count:
            raise ReportError(f"{path}: {len(markers_of_pass)} markers, where pass {number + 1} of the log counted {count}")
        found.append(markers_of_pass)
    return found


def resources(grt_log):
    """(Metal2, Metal4) resources of the final congestion table of a global-route log."""
    text = read_text(grt_log, "global-route log")
    tables = text.split("Final congestion report")
    if len(tables) < 2:
        raise ReportError(f"{grt_log}: no final congestion report")
    found = {}
    for line in tables[-1].splitlines():
        row = re.match(r"\s*(Metal\d)\s+(\d+)\s+(\d+)\s+[\d.]+%", line)
        if row:
            found[row[1]] = int(row[2])
        elif line.startswith("Total"):
            break
    missing = [layer for layer in ("Metal2", "Metal4") if not found.get(layer)]
    if missing:
        raise ReportError(f"{grt_log}: no resource of {' and '.join(missing)} in the final congestion report")
    return found["Metal2"], found["Metal4"]


def report(log_path, first_path, later_prefix, dump_path, grt_log, halo=HALO):
    counts = passes(log_path)
    first = markers(first_path)
    if len(first) != counts[0]:
        raise ReportError(f"{first_path}: {len(first)} markers, where the first pass of {log_path} counted {counts[0]}")
    every = [first] + later_passes(later_prefix, counts)
    shapes = pin_shapes(dump_path)
    metal2, metal4 = resources(grt_log)
    violations, rechecks = split(first)
    lines = [f"passes: {len(counts)}",
             "markers after each pass: " + " ".join(str(count) for count in counts),
             "violations after each pass: " + " ".join(str(len(split(found)[0])) for found in every),
             "Recheck markers after each pass: " + " ".join(str(len(split(found)[1])) for found in every),
             "first pass by type and layer:"]
    lines += [f"  {kind}, {layer}: {count}" for (kind, layer), count in by_kind(first)]
    lines.append("first pass by source, violations and Recheck markers:")
    for source in SOURCES:
        lines.append(f"  {source}: {sum(by_source(marker) == source for marker in violations)} and "
                     f"{sum(by_source(marker) == source for marker in rechecks)}")
    for name, found in (("violations", violations), ("Recheck markers", rechecks)):
        shown, rest, groups = listed(by_pin(found, shapes, halo))
        lines.append(f"first-pass {name} by cell and pin, groups of {LISTED} or more:")
        lines += [f"  {master} {pin}: {count}" for (master, pin), count in shown]
        lines.append(f"  {groups} smaller groups: {rest}")
    lines.append(f"vertical resource, Metal2 against Metal4: {metal2} / {metal4} = {metal2 / metal4:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="report the passes and first-pass violations of a "
                                                               "detailed route")
    parser.add_argument("--log", required=True, help="detailed-route log of the whole route")
    parser.add_argument("--first", required=True, help="DRC report of a route stopped after its first pass")
    parser.add_argument("--later", required=True, help="DRC report of the whole route, whose PATH-N.rpt files hold "
                                                       "the markers after pass N + 1")
    parser.add_argument("--pins", required=True, help="pin dump of block/dense/pins.tcl")
    parser.add_argument("--grt", required=True, help="global-route log")
    parser.add_argument("--out", help="file for the report, besides the standard output")
    args = parser.parse_args(argv)
    try:
        text = report(args.log, args.first, args.later, args.pins, args.grt)
    except ReportError as error:
        print(f"droute: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
