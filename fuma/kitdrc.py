import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# density rules judge a whole die, never a lone cell
SKIPPED_PREFIXES = ("AFil.", "GFil.", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c", "M1Fil", "M2Fil")


class DrcError(RuntimeError):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    if not (folder / "run_drc.py").is_file():
        raise DrcError(f"the kit's DRC runner is missing under {folder}")
    return folder


def run(gds, top, folder, python=None):
    """Run the kit's KLayout deck on one cell: {rule: [(x, y) in um]} of its violations."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    python = python or os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck_folder() / "run_drc.py"), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={folder}", "--run_mode=flat", "--no_density"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    reports = sorted(folder.glob("*_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"the kit's deck wrote no report for {top}; see {folder / 'run.log'}")
    return violations(reports[0])


def violations(report):
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{report}: {error}") from error
    items = root.find("items")
    if items is None:
        raise DrcError(f"{report}: no items section")
    found = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'\"")
        if not category:
            raise DrcError(f"{report}: an item with no rule")
        if category.startswith(SKIPPED_PREFIXES):
            continue
        where = []
        for value in item.iter("value"):
            text = value.text or ""
            numbers = [float(part) for part in text.replace(";", " ").replace(",", " ").replace("(", " ").replace(")", " ")
                       .replace("/", " ").split() if _number(part)]
            if len(numbers) >= 2:
                where.append((numbers[0], numbers[1]))
        found.setdefault(category, []).extend(where[:1] or [None])
    return found


def _number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


if __name__ == "__main__":
    found = run(sys.argv[1], sys.argv[2], sys.argv[3])
    for name, places in sorted(found.items()):
        print(name, len(places), places[:4])
    sys.exit(1 if found else 0)
