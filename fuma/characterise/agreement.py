import argparse
import json
import re
import statistics
import sys
from pathlib import Path

COMMAND = "python -m fuma.characterise.agreement"
KINDS = ("delay", "slew")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"the table gives ({NUMBER}) ps at slew {NUMBER} ps \(a straight ramp\), load {NUMBER} fF; "
                  rf"ngspice ({NUMBER})(?: to ({NUMBER}))? ps$")


class AgreementError(ValueError):
    pass


def difference(kind, table, low, high):
    """The table's difference in % from the re-simulation. Where several side states were run, a delay is held
    to the slowest and a slew to the nearest end of their range, since it comes from whichever state is slowest;
    such a slew inside the range reads 0."""
    if high is None:
        return (table - low) / low * 100
    if kind == "delay":
        return (table - high) / high * 100
    if table < low:
        return (table - low) / low * 100
    if table > high:
        return (table - high) / high * 100
    return 0.0


def items(report):
    """[(kind, name, difference in %, ranged)] of every delay and slew item of the arcs check; ranged marks a slew
    re-simulated in several side states."""
    path = Path(report)
    if not path.is_file():
        raise AgreementError(f"{path}: no sign-off report")
    try:
        checks = json.loads(path.read_text())["checks"]
        arcs = checks["arcs"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise AgreementError(f"{path}: no arcs check with items in the report") from None
    found = []
    for item in arcs:
        parts = item.get("name", "").split("/")
        if len(parts) < 3 or parts[2] not in KINDS:
            continue
        match = ITEM.fullmatch(item.get("text", ""))
        if not match:
            raise AgreementError(f"{item.get('name')}: unread item text {item.get('text')!r}")
        table, low, high = (float(value) if value is not None else None for value in match.groups())
        if low <= 0 or (high is not None and high < low):
            raise AgreementError(f"{item['name']}: re-simulated {low} to {high} ps is no time")
        found.append((parts[2], item["name"], difference(parts[2], table, low, high), parts[2] == "slew" and high is not None))
    if not found:
        raise AgreementError(f"{path}: the arcs check holds no delay or slew item")
    return found


def summary(found):
    """{kind: (items, median absolute difference, (worst difference, name))}; the first of equal worst items is
    kept. A slew of several side states counts in the worst alone, because inside its range it reads 0."""
    result = {}
    for kind in KINDS:
        values = [(value, name) for each, name, value, _ in found if each == kind]
        plain = [abs(value) for each, _, value, ranged in found if each == kind and not ranged]
        if not plain:
            raise AgreementError(f"no {kind} item of one side state in the arcs check")
        worst = values[0]
        for value in values[1:]:
            if abs(value[0]) > abs(worst[0]):
                worst = value
        result[kind] = (len(values), statistics.median(plain), worst)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the Liberty tables against the sign-off re-simulation")
    parser.add_argument("report", nargs="?", default="build/signoff/fuma/report.json")
    parser.add_argument("--median-max", type=float, help="bound on the median absolute difference, in %%")
    parser.add_argument("--worst-max", type=float, help="bound on the worst absolute difference, in %%")
    args = parser.parse_args(argv)
    try:
        found = items(args.report)
        summaries = summary(found)
    except (AgreementError, OSError) as error:
        raise SystemExit(f"agreement: {error}")
    ranged = [value for *_, value, several in found if several]
    for kind, (count, median, (worst, name)) in summaries.items():
        print(f"{kind}: {count} items, median {median:.3f} %, worst {worst:+.3f} % at {name}")
    print(f"slew items of several side states, left out of the median: {len(ranged)}, "
          f"{sum(1 for value in ranged if value == 0)} inside their states' range")
    over = []
    for kind, (count, median, (worst, name)) in summaries.items():
        if (args.median_max is not None and median > args.median_max) or (args.worst_max is not None and abs(worst) > args.worst_max):
            over.append(kind)
    if over:
        raise SystemExit(f"agreement: {', '.join(over)} past the bound")


if __name__ == "__main__":
    sys.exit(main())
