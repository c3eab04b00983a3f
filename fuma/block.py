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


def modules(path, pins=False, raw=False):
    """{module: [(instance, cell type)]} of a structural Verilog netlist, with {pin: net} as a third item where
    pins is set; raw keeps each net as written, an escaped name with its backslash."""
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
                entry += ({pin: net.strip() if raw else name(net.strip())
                           for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", statement)},)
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
    """{cell: {pin: direction}} of a Liberty file."""
    path = Path(liberty)
    if not path.is_file():
        raise BlockError(f"no Liberty {path}")
    text = path.read_text()
    heads = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, flags=re.M))
    if not heads:
        raise BlockError(f"{path}: no cell")
    cells = {}
    for head, following in zip(heads, heads[1:] + [None]):
        body = text[head.end():following.start() if following else len(text)]
        cells[head[1]] = {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*)", body):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)\"?", pin[2])
            if not direction:
                raise BlockError(f"{path}: pin {pin[1]} of {head[1]} has no direction before its first group")
            cells[head[1]][pin[1]] = direction[1]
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


def check_abc(log, expected):
    """Refuse a synthesis log in which any run of abc with the library's Liberty was given a gate, or was not given
    every module in expected, or which ends inside such a run; the modules it was given otherwise. The log must be
    yosys's whole log, which counts the gates of each module."""
    path = Path(log)
    if not path.is_file():
        raise BlockError(f"no synthesis log {path}")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("abc ") and " -liberty " in line]
    if not starts:
        raise BlockError(f"{path}: no abc run with a Liberty")
    given = []
    for start in starts:
        section, ended = [], False
        for line in lines[start + 1:]:
            if re.match(r"\d+\. Executing (?!ABC)", line):
                ended = True
                break
            section.append(line)
        if not ended:
            raise BlockError(f"{path}: the log ends inside the abc run of line {start + 1}")
        extracted, current = [], None
        for line in section:
            match = re.match(r"[\d.]+ Extracting gate netlist of module `\\?(\S+?)'", line)
            if match:
                if current is not None:
                    raise BlockError(f"{path}: no gate count for {current}; the log is not yosys's whole log")
                current = match[1]
                extracted.append(current)
                continue
            match = re.match(r"Extracted (\d+) gates", line)
            if match:
                if current is None:
                    raise BlockError(f"{path}: abc counted gates of no module")
                if int(match[1]):
                    raise BlockError(f"{path}: abc was given {match[1]} gates of {current}")
                current = None
        if current is not None:
            raise BlockError(f"{path}: no gate count for {current}; the log is not yosys's whole log")
        missing = sorted(set(expected) - set(extracted))
        if missing:
            raise BlockError(f"{path}: the abc run of line {start + 1} was not given {', '.join(missing)}")
        given += [module for module in extracted if module not in given]
    return given


def module_text(path, top):
    """The text of module top, without comments and attributes."""
    match = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", strip(Path(path).read_text()), flags=re.S)
    if not match:
        raise BlockError(f"{path}: no module {top}")
    return match[1]


def ports(path, top):
    """{port: direction} of module top, a vector port under its own name."""
    found = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b\s*(?:\[[^\]]*\]\s*)?([^;]*);", module_text(path, top)):
        for token in names.split(","):
            if token.strip():
                found[name(token.strip())] = direction
    if not found:
        raise BlockError(f"{path}: {top} declares no port")
    return found


def port_of(net, found):
    """The port that a net as written belongs to, or None: a port or a bit of a vector port; an escaped name is
    never a bit of a port."""
    if net.startswith("\\"):
        return name(net) if name(net) in found else None
    match = re.fullmatch(r"(\w+)(?:\s*\[\s*\d+\s*\])?", net)
    return match[1] if match and match[1] in found else None


def on_port(net, found, direction):
    """Whether a net as written is a port of the given direction or a bit of one."""
    port = port_of(net or "", found)
    return port is not None and found[port] == direction


def check_kept(synthesised, final, top):
    """Refuse a final netlist that lost, renamed or swapped a synthesised instance, or added a cell other than a
    filler or a BUF_X2 between a port and the logic; {cell type: count} of what the flow added otherwise."""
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
    directions = ports(final, top)
    for instance, kind, pins in modules(final, pins=True, raw=True).get(top, []):
        if instance in added and kind == "BUF_X2":
            if not (on_port(pins.get("A"), directions, "input") or on_port(pins.get("X"), directions, "output")):
                problems.append(f"{instance} (BUF_X2) was added between two inner nets")
    if problems:
        raise BlockError(f"{final}: the netlist is not as synthesised: {'; '.join(problems[:4])}"
                         + (f" and {len(problems) - 4} more" if len(problems) > 4 else ""))
    return Counter(added.values())


def aliases(path, top):
    """{net: net it names} of the plain assignments of one net to another in module top, as written; a net
    assigned anything else maps to None."""
    found = {}
    for left, right in re.findall(r"\bassign\s+(\\\S+|[\w\[\]]+)\s*=\s*([^;]*?)\s*;", module_text(path, top)):
        plain = re.fullmatch(r"\\\S+|\w+(?:\[\d+\])?", right)
        found[left] = right if plain else None
    return found


def check_votes(final, top, cells):
    """Refuse a flat netlist in which a vote input has no cell of its own behind it, or two inputs of one vote share
    a cell, as when synthesis merges two copies or one copy feeds two inputs; the cells a vote input stands on are
    followed back through plain assignments and stop at the port buffers, which the copies share. The votes
    {instance: (cell type, {pin: net as written})} otherwise; cells is the library's {cell: {pin: direction}}."""
    found = modules(final, pins=True, raw=True)
    if top not in found:
        raise BlockError(f"{final}: no module {top}")
    directions = ports(final, top)
    alias = aliases(final, top)

    def root(net):
        seen = set()
        while net in alias and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    driver = {}
    for instance, kind, pins in found[top]:
        if kind in found:
            raise BlockError(f"{final}: {top} is not flat; it holds {kind} {instance}")
        for pin, net in pins.items():
            if cells.get(kind, {}).get(pin) == "output" and net:
                driver[root(net)] = (instance, kind, pins)

    def cone(net):
        behind, waiting = set(), [net]
        while waiting:
            net = root(waiting.pop())
            if net is None or net not in driver:
                continue
            instance, kind, pins = driver[net]
            if instance in behind:
                continue
            # a buffer on an input port is shared by the copies
            if kind == "BUF_X2" and on_port(root(pins.get("A")), directions, "input"):
                continue
            behind.add(instance)
            waiting += [net for pin, net in pins.items() if cells.get(kind, {}).get(pin) == "input" and net]
        return behind

    votes = {instance: (kind, pins) for instance, kind, pins in found[top] if kind in VOTES}
    if not votes:
        raise BlockError(f"{final}: {top} holds no vote")
    for instance, (kind, pins) in sorted(votes.items()):
        nets = [pins.get(pin, "") for pin in VOTES[kind]]
        if "" in nets:
            raise BlockError(f"{final}: vote {instance} ({kind}) has an input unconnected")
        cones = [cone(net) for net in nets]
        for pin, behind in zip(VOTES[kind], cones):
            if not behind:
                raise BlockError(f"{final}: input {pin} of vote {instance} ({kind}) has no cell of its own behind it")
        for first in range(len(cones)):
            for second in range(first + 1, len(cones)):
                shared = sorted(cones[first] & cones[second])
                if shared:
                    raise BlockError(f"{final}: inputs {VOTES[kind][first]} and {VOTES[kind][second]} of vote {instance} "
                                     f"({kind}) share {', '.join(shared[:2])}, two copies merged")
    return votes


def with_vote_inputs(netlist, top, votes, path):
    """Write the netlist to path with each vote input also driving an output port of top named after the RTL vote
    and its input, as the vote cell's name gives them (vote3.vote, pin B: port vote3.b); the names of those ports."""
    text = strip(Path(netlist).read_text())
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\(", text)
    if not match:
        raise BlockError(f"{netlist}: no module {top} with ports")
    end = text.find("endmodule", match.end())
    exposed, lines = [], []
    for instance, (kind, pins) in sorted(votes.items()):
        if "." not in instance:
            raise BlockError(f"{netlist}: vote {instance} ({kind}) is not named after an RTL vote")
        owner = instance.rsplit(".", 1)[0]
        for pin in VOTES[kind]:
            port = f"{owner}.{pin.lower()}"
            net = pins[pin] + (" " if pins[pin].startswith("\\") else "")
            exposed.append(port)
            lines += [f" output \\{port} ;", f" assign \\{port} = {net};"]
    header = "".join(f"\\{port} , " for port in exposed)
    text = text[:match.end()] + header + text[match.end():end] + "\n".join(lines) + "\n" + text[end:]
    Path(path).write_text(text)
    return exposed


def check_equivalent(rtl, netlist, top, liberty, folder, votes=None):
    """Prove with yosys that the netlist, its cells read from the Liberty functions, computes the RTL: every output,
    and every input of each vote against the copy that the RTL gives it, so that two good copies cannot outvote a
    bad one."""
    for path in (rtl, netlist, liberty):
        if not Path(path).is_file():
            raise BlockError(f"no file {path}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise BlockError("yosys is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    exposed = []
    if votes:
        gate = folder / "with_vote_inputs.v"
        exposed = with_vote_inputs(netlist, top, votes, gate)
        netlist = gate
    script = folder / "equivalence.ys"
    script.write_text("\n".join([
        f"read_verilog -sv {Path(rtl).resolve()}",
        f"hierarchy -check -top {top}",
        "setattr -mod -unset keep_hierarchy",
        "proc; flatten; opt_clean",
        *(f"select -assert-count 1 w:{port}" for port in exposed),
        *([f"expose {' '.join(f'w:{port}' for port in exposed)}"] if exposed else []),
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
        "miter -equiv -flatten -make_assert gold gate miter",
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
        given = check_abc(args.log, modules(args.synthesised))
        added = check_kept(args.synthesised, args.final, args.top)
        votes = check_votes(args.final, args.top, cells)
        with tempfile.TemporaryDirectory() as scratch:
            check_equivalent(args.rtl, args.final, args.top, args.liberty, args.work or scratch, votes)
    except BlockError as error:
        raise SystemExit(f"block: {error}")
    print(f"abc with the Liberty was given no gate in {', '.join(given)}")
    print("synthesised: " + ", ".join(f"{count} {kind}" for kind, count in sorted(mapped.items())))
    print("added by the flow: " + (", ".join(f"{count} {kind}" for kind, count in sorted(added.items())) or "nothing")
          + ", each BUF_X2 on a port")
    print(f"{len(votes)} votes, the cells behind each input apart from the other two inputs' but for the port buffers")
    print(f"the final netlist computes {args.top} of {args.rtl}, every output and every vote input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
