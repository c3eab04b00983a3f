import argparse
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

COMMAND = "python -m fuma.characterise.compare"
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
DELAY = ("cell_rise", "cell_fall")
SLEW = ("rise_transition", "fall_transition")
CONSTRAINT = ("rise_constraint", "fall_constraint")
# internal energy is compared as rise plus fall at each point, because characterisers share it out between the
# two edges differently
ENERGY = ("rise_power", "fall_power")
# the least denominator of a relative difference, as a share of the largest magnitude in the reference table,
# so that an energy near zero does not read as a large error
FLOOR = 0.01
KIND_ORDER = ("delay", "slew", "energy", "capacitance")


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def value(self, name, default=None):
        return self.attributes.get(name, default)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return TOKEN.findall(text)


def unquote(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') and len(word) > 1 else word


def parse(text, where="liberty"):
    """The top group of a Liberty text; attributes keep their last value, complex attributes a list of words."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError(f"{where}: the text ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"{where}: expected {expected!r} and found {word!r} at token {position}")
        position += 1
        return word

    def arguments():
        take("(")
        found = []
        while words[position] != ")":
            word = take()
            if word != ",":
                found.append(unquote(word))
        take(")")
        return found

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            if words[position] == ":":
                take(":")
                parts = []
                while words[position] != ";":
                    if words[position] in "{}":
                        raise LibertyError(f"{where}: attribute {name} has no closing semicolon")
                    parts.append(take())
                take(";")
                group.attributes[name] = unquote(" ".join(parts))
            elif words[position] == "(":
                args = arguments()
                if words[position] == "{":
                    take("{")
                    group.groups.append(body(Group(name, args)))
                else:
                    take(";")
                    group.attributes[name] = args
            else:
                raise LibertyError(f"{where}: {name!r} is followed by {words[position]!r}, not ':' or '('")

    try:
        kind = take()
        args = arguments()
        take("{")
        top = body(Group(kind, args))
    except IndexError:
        raise LibertyError(f"{where}: the text ends inside a group") from None
    if position != len(words):
        raise LibertyError(f"{where}: text follows the library group")
    return top


def numbers(words, where):
    try:
        return [float(value) for word in words for value in word.split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{where}: a table holds a value that is no number") from None


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


def read_table(group, templates, where):
    if group.args == ["scalar"]:
        values = numbers(group.attributes.get("values", []), where)
        if len(values) != 1:
            raise LibertyError(f"{where}: a scalar table holds {len(values)} values")
        return Table((0.0,), (0.0,), tuple(values))
    template = templates.get(group.args[0], {}) if group.args else {}
    index_1 = group.value("index_1", template.get("index_1"))
    index_2 = group.value("index_2", template.get("index_2"))
    if index_1 is None or "values" not in group.attributes:
        raise LibertyError(f"{where}: a table without index_1 or values")
    first = numbers(index_1, where)
    second = numbers(index_2, where) if index_2 is not None else [0.0]
    values = numbers(group.attributes["values"], where)
    if len(values) != len(first) * len(second):
        raise LibertyError(f"{where}: {len(values)} values for a {len(first)} by {len(second)} table")
    return Table(tuple(first), tuple(second), tuple(values))


def kind_of(table_kind, timing_type):
    if table_kind in DELAY:
        return "delay"
    if table_kind in SLEW:
        return "slew"
    return timing_type.replace("_rising", "").replace("_falling", "").replace("min_pulse_width", "pulse width")


def read(path, cells=None):
    """{(cell, pin, related, when, timing_type, table): (kind, Table)} of every timing, internal power and
    constraint table and every input pin's rise and fall capacitance."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    top = parse(path.read_text(), str(path))
    if top.kind != "library":
        raise LibertyError(f"{path}: the top group is {top.kind}, not library")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in top.children(kind):
            templates[group.args[0]] = group.attributes
    found = {}
    named = {group.args[0]: group for group in top.children("cell")}
    for name in cells if cells is not None else named:
        if name not in named:
            raise LibertyError(f"{path}: no cell {name}")
        for pin in named[name].children("pin"):
            where = f"{path}: {name}/{pin.args[0]}"
            for edge in ("rise", "fall"):
                if f"{edge}_capacitance" in pin.attributes:
                    value = numbers([pin.attributes[f"{edge}_capacitance"]], where)
                    found[name, pin.args[0], "", "", "", f"{edge}_capacitance"] = ("capacitance", Table((0.0,), (0.0,), tuple(value)))
            for group in pin.children("timing") + pin.children("internal_power"):
                related = group.value("related_pin", "")
                when = group.value("when", "")
                timing_type = group.value("timing_type", "combinational") if group.kind == "timing" else "power"
                base = (name, pin.args[0], related, when, timing_type)
                energies = {}
                for table in group.groups:
                    if table.kind in ENERGY:
                        energies[table.kind] = read_table(table, templates, f"{where} {table.kind}")
                        continue
                    if table.kind not in DELAY + SLEW + CONSTRAINT:
                        continue
                    if base + (table.kind,) in found:
                        raise LibertyError(f"{where}: two {table.kind} tables from {related or 'no pin'} under {when or 'no condition'}")
                    found[base + (table.kind,)] = (kind_of(table.kind, timing_type), read_table(table, templates, f"{where} {table.kind}"))
                if energies:
                    if len(energies) != 2:
                        raise LibertyError(f"{where}: an internal_power group from {related or 'no pin'} without both rise_power and fall_power")
                    rise, fall = energies["rise_power"], energies["fall_power"]
                    # a scalar table holds at every point of the other
                    if len(rise.values) == 1:
                        rise = Table(fall.index_1, fall.index_2, rise.values * len(fall.values))
                    if len(fall.values) == 1:
                        fall = Table(rise.index_1, rise.index_2, fall.values * len(rise.values))
                    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                        raise LibertyError(f"{where}: rise_power and fall_power on different grids")
                    if base + ("rise_plus_fall_power",) in found:
                        raise LibertyError(f"{where}: two internal_power groups from {related or 'no pin'} under {when or 'no condition'}")
                    found[base + ("rise_plus_fall_power",)] = ("energy", Table(rise.index_1, rise.index_2,
                                                                              tuple(a + b for a, b in zip(rise.values, fall.values))))
    if not found:
        raise LibertyError(f"{path}: no table of the cells asked for")
    return found


@dataclass
class Summary:
    kind: str
    points: int
    median: float
    worst: float
    at: str


def differences(reference, other, where):
    if len(reference.index_1) != len(other.index_1) or len(reference.index_2) != len(other.index_2) or any(
            abs(a - b) > 1e-9 * max(1.0, abs(a)) for a, b in zip(reference.index_1 + reference.index_2, other.index_1 + other.index_2)):
        raise LibertyError(f"{where}: the two tables have different grids")
    floor = FLOOR * max(abs(value) for value in reference.values)
    found = []
    columns = len(reference.index_2)
    for k, (a, b) in enumerate(zip(reference.values, other.values)):
        denominator = max(abs(a), floor)
        if denominator == 0:
            found.append((0.0 if b == 0 else float("inf"), k // columns, k % columns))
        else:
            found.append(((b - a) / denominator * 100, k // columns, k % columns))
    return found


def compare(reference, other):
    """One Summary a table kind: the median of the absolute differences in % of the reference, and the
    difference of largest magnitude with its place; the first of equal worst points is kept."""
    missing = [key for key in reference if key not in other]
    if missing:
        raise LibertyError(f"no table {'/'.join(part for part in missing[0] if part)} in the compared library")
    extra = [key for key in other if key not in reference]
    if extra:
        raise LibertyError(f"no table {'/'.join(part for part in extra[0] if part)} in the reference library")
    by_kind = {}
    for key, (kind, table) in reference.items():
        label = "/".join(part for part in key if part)
        for value, i, j in differences(table, other[key][1], label):
            place = f"{label} [{i}][{j}]" if len(table.values) > 1 else label
            by_kind.setdefault(kind, []).append((value, place))
    found = []
    for kind in sorted(by_kind, key=lambda kind: (KIND_ORDER.index(kind) if kind in KIND_ORDER else len(KIND_ORDER), kind)):
        values = by_kind[kind]
        worst = values[0]
        for value in values[1:]:
            if abs(value[0]) > abs(worst[0]):
                worst = value
        found.append(Summary(kind, len(values), statistics.median(abs(value) for value, _ in values), worst[0], worst[1]))
    return found


def shared(reference, other):
    """Both libraries cut to the tables that each holds, and the count that each left out."""
    keys = [key for key in reference if key in other]
    if not keys:
        raise LibertyError("the two libraries hold no table in common")
    return ({key: reference[key] for key in keys}, {key: other[key] for key in keys},
            len(reference) - len(keys), len(other) - len(keys))


def exceeded(summaries, median_max=None, worst_max=None, bounds=None):
    """The kinds whose median or worst absolute difference lies above its bound; bounds gives a kind its own
    (median, worst) in place of the common ones, and a kind it names must be among the summaries."""
    bounds = bounds or {}
    absent = sorted(set(bounds) - {summary.kind for summary in summaries})
    if absent:
        raise LibertyError(f"no table of kind {absent[0]} to hold to its bound")
    over = []
    for summary in summaries:
        median, worst = bounds.get(summary.kind, (median_max, worst_max))
        if (median is not None and summary.median > median) or (worst is not None and abs(summary.worst) > worst):
            over.append(summary.kind)
    return over


def kind_bound(text):
    """KIND=MEDIAN,WORST in %, as given on the command line."""
    kind, _, numbers = text.partition("=")
    parts = numbers.split(",")
    try:
        median, worst = (float(part) for part in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not KIND=MEDIAN,WORST") from None
    if not kind or median < 0 or worst < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not KIND=MEDIAN,WORST")
    return kind, (median, worst)


def rst(summaries, title=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1", "",
             "   * - Table kind", "     - Points", "     - Median difference (%)", "     - Worst difference (%)", "     - Worst at"]
    for summary in summaries:
        lines += [f"   * - {summary.kind}", f"     - {summary.points}", f"     - {summary.median:.3f}",
                  f"     - {summary.worst:+.3f}", f"     - ``{summary.at}``"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="point-by-point differences of two Liberty files")
    parser.add_argument("reference")
    parser.add_argument("other")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--title")
    parser.add_argument("--common", action="store_true",
                        help="compare only the tables that both hold, and count those left out, where the two write "
                             "an arc's side states differently")
    parser.add_argument("--out", help="file for the table, in reStructuredText")
    parser.add_argument("--median-max", type=float, help="bound on the median absolute difference, in %%")
    parser.add_argument("--worst-max", type=float, help="bound on the worst absolute difference, in %%")
    parser.add_argument("--bound", type=kind_bound, action="append", default=[], metavar="KIND=MEDIAN,WORST",
                        help="a table kind's own bounds on the median and worst absolute difference, in %%")
    args = parser.parse_args(argv)
    try:
        reference, other = read(args.reference, args.cells), read(args.other, args.cells)
        note = ""
        if args.common:
            reference, other, only_reference, only_other = shared(reference, other)
            note = f"\nTables left out: {only_reference} of the reference, {only_other} of the other.\n"
        summaries = compare(reference, other)
        over = exceeded(summaries, args.median_max, args.worst_max, dict(args.bound))
    except (LibertyError, OSError) as error:
        raise SystemExit(f"compare: {error}")
    text = rst(summaries, args.title) + note
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    if over:
        raise SystemExit(f"compare: {', '.join(over)} past the bound")


if __name__ == "__main__":
    sys.exit(main())
