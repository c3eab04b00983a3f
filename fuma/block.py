import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

COMMAND = "python -m fuma.block"
ROOT = Path(__file__).resolve().parents[1]
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri",
            "parameter", "localparam", "genvar", "generate", "endgenerate", "specify", "endspecify"}
# cells the flow adds after synthesis: buffers on the ports, and fillers in the rows
ADDED = {"BUF_X2", "FILL1", "FILL4"}
# the voting cells, and their inputs, which must come from three distinct copies
VOTES = {"MAJ3_X1": "ABC", "MAJ3P_X1": "ABC", "MIN3_X1": "ABC"}


class BlockError(ValueError):
    pass


def strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def name(token):
    return token[1:] if token.startswith("\\") else token


def modules(path, pins=False):
    """{module: [(instance, cell type)]} of a structural Verilog netlist, with {pin: net} as a third item where
    pins is set."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no netlist {path}")
    text = strip(path.read_text())
    found = {}
    for match in re.finditer(r"\bmodule\s+(\\\S+|[\w$]+)(.*?)\bendmodule\b", text, flags=re.S):
        body = match[2].split(";", 1)[1] if ";" in match[2] else ""
        instances = []
        for statement in body.split(";"):
            words = statement.split()
            if not words or words[0] in KEYWORDS:
                continue
            head = re.match(r"\s*(\\\S+|[\w$]+)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[\w$\[\]\.]+)\s*\(", statement, flags=re.S)
            if not head:
                raise BlockError(f"{path}: a statement of {name(match[1])} is no instance: {' '.join(words)[:80]!r}")
            entry = (name(head[2]), name(head[1]))
            if pins:
                entry += ({pin: name(net.strip()) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", statement)},)
            instances.append(entry)
        found[name(match[1])] = instances
    if not found:
        raise BlockError(f"{path}: no module")
    return found


def leaves(path, top):
    """{instance path: cell type} of the netlist flattened below top, paths joined with '/'."""
    found = modules(path)
    if top not in found:
        raise BlockError(f"{path}: no module {top}")
    flat = {}

    def walk(module, prefix, seen):
        for instance, kind in found[module]:
            if kind in found:
                if kind in seen:
                    raise BlockError(f"{path}: {kind} instantiates itself")
                walk(kind, f"{prefix}{instance}/", seen | {kind})
            else:
                flat[prefix + instance] = kind
    walk(top, "", {top})
    return flat


def library(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise BlockError(f"no Liberty {path}")
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text(), flags=re.M))
    if not cells:
        raise BlockError(f"{path}: no cell")
    return cells


def check_mapped(netlist, top, cells):
    """Refuse a synthesised netlist with a leaf that is no library cell; {cell type: count} otherwise."""
    flat = leaves(netlist, top)
    if not flat:
        raise BlockError(f"{netlist}: {top} holds no cell")
    foreign = sorted({kind for kind in flat.values() if kind not in cells})
    if foreign:
        raise BlockError(f"{netlist}: {', '.join(foreign)} {'is' if len(foreign) == 1 else 'are'} no library cell")
    return Counter(flat.values())


def check_abc(log):
    """Refuse a synthesis log in which abc, run with the library's Liberty, was given any gate; the modules it was
    given otherwise. The log must be yosys's whole log, which counts the gates of each module."""
    path = Path(log)
    if not path.is_file():
        raise BlockError(f"no synthesis log {path}")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("abc ") and " -liberty " in line]
    if not starts:
        raise BlockError(f"{path}: no abc run with a Liberty")
    section = []
    for line in lines[starts[-1] + 1:]:
        if re.match(r"\d+\. Executing (?!ABC)", line):
            break
        section.append(line)
    modules, current = [], None
    for line in section:
        match = re.match(r"[\d.]+ Extracting gate netlist of module `\\?(\S+?)'", line)
        if match:
            current = match[1]
            modules.append(current)
            continue
        match = re.match(r"Extracted (\d+) gates", line)
        if match:
            if current is None:
                raise BlockError(f"{path}: abc counted gates of no module")
            if int(match[1]):
                raise BlockError(f"{path}: abc was given {match[1]} gates of {current}")
            current = None
    if not modules:
        raise BlockError(f"{path}: abc was given no module")
    if current is not None:
        raise BlockError(f"{path}: no gate count for {current}; the log is not yosys's whole log")
    return modules


def check_kept(synthesised, final, top):
    """Refuse a final netlist that lost, renamed or swapped a synthesised instance, or added a cell other than a
    port buffer or a filler; {cell type: count} of what the flow added otherwise."""
    before = leaves(synthesised, top)
    after = leaves(final, top)
    problems = []
    for instance, kind in sorted(before.items()):
        if instance not in after:
            problems.append(f"{instance} ({kind}) is gone")
        elif after[instance] != kind:
            problems.append(f"{instance} is {after[instance]}, synthesised as {kind}")
    added = {instance: kind for instance, kind in after.items() if instance not in before}
    problems += [f"{instance} ({kind}) was added" for instance, kind in sorted(added.items()) if kind not in ADDED]
    if problems:
        raise BlockError(f"{final}: the netlist is not as synthesised: {'; '.join(problems[:4])}"
                         + (f" and {len(problems) - 4} more" if len(problems) > 4 else ""))
    return Counter(added.values())


def check_votes(final, top):
    """Refuse a flat netlist where a vote takes two of its inputs from one net, as when synthesis merges two copies;
    the number of votes otherwise."""
    found = modules(final, pins=True)
    if top not in found:
        raise BlockError(f"{final}: no module {top}")
    votes = [(instance, kind, connections) for instance, kind, connections in found[top] if kind in VOTES]
    if not votes:
        raise BlockError(f"{final}: {top} holds no vote")
    for instance, kind, connections in votes:
        nets = [connections.get(pin) for pin in VOTES[kind]]
        if None in nets or "" in nets:
            raise BlockError(f"{final}: vote {instance} ({kind}) has an input unconnected")
        if len(set(nets)) < len(nets):
            raise BlockError(f"{final}: vote {instance} ({kind}) takes {' '.join(nets)}, two copies on one net")
    return len(votes)


def check_equivalent(rtl, netlist, top, liberty, folder):
    """Prove with yosys that the netlist, its cells read from the Liberty functions, computes the RTL."""
    for path in (rtl, netlist, liberty):
        if not Path(path).is_file():
            raise BlockError(f"no file {path}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise BlockError("yosys is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "equivalence.ys"
    script.write_text("\n".join([
        f"read_verilog -sv {Path(rtl).resolve()}",
        f"hierarchy -check -top {top}",
        "setattr -mod -unset keep_hierarchy",
        "proc; flatten; opt_clean",
        f"rename {top} gold",
        "design -stash gold",
        f"read_liberty -ignore_miss_func {Path(liberty).resolve()}",
        f"read_verilog {Path(netlist).resolve()}",
        f"hierarchy -check -top {top}",
        "setattr -mod -unset keep_hierarchy",
        "flatten; opt_clean",
        f"rename {top} gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -set-init-zero miter",
        "",
    ]))
    result = subprocess.run([yosys, "-q", "-l", str(folder / "equivalence.log"), "-s", str(script)],
                            capture_output=True, text=True, timeout=600)
    log = (folder / "equivalence.log").read_text() if (folder / "equivalence.log").is_file() else ""
    if result.returncode or "SUCCESS" not in log:
        reason = next((line.strip() for line in (result.stderr + log).splitlines() if "ERROR" in line), "no proof")
        raise BlockError(f"{netlist} does not compute {top} of {rtl}: {reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="check the routed block's netlists")
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--synthesised", required=True)
    parser.add_argument("--final", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--log", required=True, help="yosys's whole synthesis log")
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    try:
        cells = library(args.liberty)
        mapped = check_mapped(args.synthesised, args.top, cells)
        given = check_abc(args.log)
        added = check_kept(args.synthesised, args.final, args.top)
        votes = check_votes(args.final, args.top)
        with tempfile.TemporaryDirectory() as scratch:
            check_equivalent(args.rtl, args.final, args.top, args.liberty, args.work or scratch)
    except BlockError as error:
        raise SystemExit(f"block: {error}")
    print(f"abc with the Liberty was given no gate in {', '.join(given)}")
    print("synthesised: " + ", ".join(f"{count} {kind}" for kind, count in sorted(mapped.items())))
    print("added by the flow: " + (", ".join(f"{count} {kind}" for kind, count in sorted(added.items())) or "nothing"))
    print(f"{votes} votes, each on three distinct nets")
    print(f"the final netlist computes {args.top} of {args.rtl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
