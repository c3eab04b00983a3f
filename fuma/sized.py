import tomllib
from pathlib import Path

# the sizing loop's choices, one table a sized cell: its unsized base and its widths in um
SIZES = Path(__file__).parent / "circuits" / "sized.toml"


def sizes():
    """{sized cell: {"base": cell, "group.field": um, ...}}, empty before the loop has run."""
    if not SIZES.is_file():
        return {}
    return tomllib.loads(SIZES.read_text())


def bases():
    """{sized cell: its unsized base}."""
    return {name: entry["base"] for name, entry in sizes().items()}
