import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from fuma import sizing
from fuma.characterise.__main__ import corners
from fuma.characterise.spice import model_lines, run
from fuma.sized import sizes
from fuma.template import max_widths

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
HDL21 = ROOT / ".venv" / "hdl21" / "bin" / "python"

BENCH_OUTPUT = """\
sized_power_uw = 11.6218
sized_delay_ps = 157.761
sized_pdp_fj = 2.92955
sized_energy_fj = 11.6218
sized_input_fj = 6.94775
sized_cell_pdp_fj = 1.83347
"""


def widths(**values):
    return tuple(sorted(values.items()))


# limits
def test_width_just_past_the_finger_limit_is_refused():
    wn, wp = max_widths()
    at = round(sizing.FINGERS * wn, 3)
    sizing.check_widths(widths(**{"gate.wn": at, "gate.wp": 1.0}))
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.check_widths(widths(**{"gate.wn": round(at + 0.005, 3), "gate.wp": 1.0}))
    at = round(sizing.FINGERS * wp, 3)
    sizing.check_widths(widths(**{"gate.wn": 0.74, "gate.wp": at}))
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.check_widths(widths(**{"gate.wn": 0.74, "gate.wp": round(at + 0.005, 3)}))


def test_width_just_below_the_narrowest_is_refused():
    sizing.check_widths(widths(**{"gate.wn": sizing.NARROWEST, "gate.wp": 1.0}))
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.check_widths(widths(**{"gate.wn": sizing.NARROWEST - 0.005, "gate.wp": 1.0}))


def test_width_off_the_grid_is_refused():
    with pytest.raises(sizing.SizingError, match="5 nm grid"):
        sizing.check_widths(widths(**{"gate.wn": 0.742, "gate.wp": 1.0}))


def test_width_of_no_device_is_refused():
    with pytest.raises(sizing.SizingError, match="no NMOS or PMOS"):
        sizing.check_widths(widths(**{"gate.l": 0.13}))


def test_refused_candidate_is_a_failure(tmp_path):
    wn, _ = max_widths()
    task = ("MAJ3_X1", 7, widths(**{"gate.wn": round(sizing.FINGERS * wn + 0.005, 3), "gate.wp": 1.0}),
            str(tmp_path / "c007"), None, str(HDL21))
    result = sizing.evaluate(task)
    assert result.failure and "outside" in result.failure
    assert result.pdp == math.inf


def test_crash_in_drawing_fails_the_candidate_alone(monkeypatch, tmp_path):
    def crash(spice, out):
        raise KeyError("a net the drawing never saw")
    monkeypatch.setattr(sizing, "draw_cell", crash)
    task = ("MAJ3_X1", 3, widths(**{"gate.wn": 0.74, "gate.wp": 1.12}), str(tmp_path / "c003"), None, str(HDL21))
    result = sizing.evaluate(task)
    assert result.failure.startswith("KeyError")
    assert result.pdp == math.inf


# neighbours
def test_neighbours_stay_on_the_grid_and_change_one_group():
    base = widths(**{"gate.wn": 0.74, "gate.wp": 1.12, "output.wn": 0.74, "output.wp": 1.12})
    found = sizing.neighbours(base, ("gate", "output"))
    assert len(found) == 2 * (len(sizing.SCALES) + len(sizing.RATIOS))
    for candidate in found:
        changed = {key.split(".")[0] for (key, old), (_, new) in zip(base, candidate) if old != new}
        assert len(changed) == 1
        assert all(abs(value * 200 - round(value * 200)) < 1e-9 for _, value in candidate)
    assert dict(found[0])["gate.wn"] == 0.555 and dict(found[0])["gate.wp"] == 0.84


# search, with a made-up PDP that is least at gate 0.555/0.84 and output 0.74/0.895
BASE = widths(**{"gate.wn": 0.74, "gate.wp": 1.12, "output.wn": 0.74, "output.wp": 1.12})
TARGET = {"gate.wn": 0.555, "gate.wp": 0.84, "output.wn": 0.74, "output.wp": 0.895}


def fake_evaluate(task):
    cell, number, candidate, folder, corner, python = task
    pdp = 1 + sum((value - TARGET[key]) ** 2 for key, value in candidate)
    return sizing.Result(number, candidate, (("delay_ps", 100.0), ("energy_fj", 10.0), ("pdp_fj", pdp)))


@pytest.fixture
def fake_search(monkeypatch):
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate)
    monkeypatch.setattr(sizing, "base_widths", lambda cell, python: BASE)


def test_search_finds_the_least_and_says_why_it_stopped(fake_search, tmp_path):
    results, reason = sizing.search("MAJ3_X1", 1, "python", tmp_path, count=40)
    assert dict(sizing.choose(results).widths) == TARGET
    assert reason == "a whole round found nothing better"
    assert [result.number for result in results] == list(range(len(results)))
    assert len(set(result.widths for result in results)) == len(results)


def test_search_stops_at_the_count(fake_search, tmp_path):
    results, reason = sizing.search("MAJ3_X1", 1, "python", tmp_path, count=5)
    assert len(results) == 5
    assert reason == "it reached the count of 5 candidates"


def test_search_is_the_same_twice(fake_search, tmp_path):
    first, _ = sizing.search("MAJ3_X1", 1, "python", tmp_path, count=12)
    second, _ = sizing.search("MAJ3_X1", 2, "python", tmp_path, count=12)
    assert first == second


def test_search_never_tries_widths_outside_the_limits(fake_search, tmp_path):
    results, _ = sizing.search("MAJ3_X1", 1, "python", tmp_path, count=40)
    for result in results:
        sizing.check_widths(result.widths)


# choice
def result(number, pdp, failure=""):
    figures = () if failure else (("delay_ps", 100.0), ("energy_fj", 10.0), ("pdp_fj", pdp), ("power_uw", 10.0))
    return sizing.Result(number, widths(**{"gate.wn": 0.74}), figures, failure)


def test_unequal_pdp_in_both_orders_gives_the_same_choice():
    low, high = result(3, 1.70), result(4, 1.80)
    assert sizing.choose([low, high]) is low
    assert sizing.choose([high, low]) is low
    low, high = result(4, 1.70), result(3, 1.80)
    assert sizing.choose([low, high]) is low
    assert sizing.choose([high, low]) is low


def test_tie_goes_to_the_lower_number():
    first, second = result(2, 1.75), result(5, 1.75)
    assert sizing.choose([second, first]) is first
    assert sizing.choose([first, second]) is first


def test_failed_candidate_is_never_chosen():
    failed = result(0, 0.0, failure="none of 336 orderings routes")
    good = result(1, 2.5)
    assert sizing.choose([failed, good]) is good
    assert sizing.choose([good, failed]) is good


def test_no_good_candidate_fails():
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.choose([result(0, 0.0, failure="the generator refused")])
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.choose([])


# the kit's DRC on the best candidates
def drc_results():
    return [result(0, 2.0), result(1, 1.5), result(2, 1.7), result(3, 1.6, failure="no track left")]


def test_dirty_best_gives_way_to_the_next(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.kitdrc, "run", lambda gds, top, folder: {"Gat.d": [(3.4, 1.3)]} if top.endswith("C001") else {})
    results, chosen = sizing.clean("MAJ3_X1", drc_results(), tmp_path)
    assert chosen.number == 2
    assert results[1].failure == "kit DRC: Gat.d (1)"
    assert not results[2].failure and not results[0].failure


def test_deck_that_gives_no_verdict_fails_the_candidate(monkeypatch, tmp_path):
    def broken(gds, top, folder):
        if top.endswith("C001"):
            raise sizing.kitdrc.DrcError("the kit's deck wrote no report")
        return {}
    monkeypatch.setattr(sizing.kitdrc, "run", broken)
    results, chosen = sizing.clean("MAJ3_X1", drc_results(), tmp_path)
    assert chosen.number == 2
    assert "no verdict" in results[1].failure


def test_every_candidate_dirty_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.kitdrc, "run", lambda gds, top, folder: {"Gat.d": [(0, 0)]})
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.clean("MAJ3_X1", drc_results(), tmp_path)


# bench output
def test_bench_output_is_read():
    figures = sizing.read_figures(BENCH_OUTPUT, "sized")
    assert figures == {"power_uw": 11.6218, "delay_ps": 157.761, "pdp_fj": 2.92955, "energy_fj": 11.6218,
                       "input_fj": 6.94775, "cell_pdp_fj": 1.83347}


def test_bench_pdp_counts_the_inputs():
    # the PDP is the cell's and its inputs' energy over the 1 ns a vector, times the delay: (11.6218 + 6.94775) fJ
    # over 1 ns is 18.569 uW, and 18.569 uW times 157.761 ps is 2.9295 fJ
    figures = sizing.read_figures(BENCH_OUTPUT, "sized")
    power = (figures["energy_fj"] + figures["input_fj"]) * 1e-15 / 1e-9
    assert power * figures["delay_ps"] * 1e-12 * 1e15 == pytest.approx(figures["pdp_fj"], rel=1e-4)


@pytest.mark.parametrize("figure", sizing.FIGURES)
def test_missing_figure_fails(figure):
    text = "\n".join(line for line in BENCH_OUTPUT.splitlines() if not line.startswith(f"sized_{figure} "))
    with pytest.raises(sizing.SizingError, match=f"no sized_{figure}"):
        sizing.read_figures(text, "sized")


@pytest.mark.parametrize("value", ["1.8e", "nan", "inf", "0", "-1.833", ""])
def test_garbled_figure_fails(value):
    text = BENCH_OUTPUT.replace("sized_pdp_fj = 2.92955", f"sized_pdp_fj = {value}")
    assert text != BENCH_OUTPUT
    with pytest.raises(sizing.SizingError):
        sizing.read_figures(text, "sized")


def test_repeated_figure_fails():
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.read_figures(BENCH_OUTPUT + "sized_pdp_fj = 1.9\n", "sized")


def test_other_side_is_not_read():
    with pytest.raises(sizing.SizingError, match="no unsized_"):
        sizing.read_figures(BENCH_OUTPUT, "unsized")


# committed choice
def test_committed_sizes_name_their_base_and_lie_within_the_limits():
    chosen = sizes()
    assert {entry["base"] for entry in chosen.values()} == set(sizing.TARGETS)
    for name, entry in chosen.items():
        base = entry.pop("base")
        assert sizing.TARGETS[base]["name"] == name
        assert {key.split(".")[0] for key in entry} <= set(sizing.TARGETS[base]["groups"])
        sizing.check_widths(tuple(sorted(entry.items())))



# the comparison of a rebuilt choice with the committed one
def chosen_results(**groups):
    return {"MAJ3_X1": sizing.Result(3, widths(**groups), (("pdp_fj", 1.0),))}


def test_equal_choice_has_no_difference(tmp_path):
    path = tmp_path / "sized.toml"
    chosen = chosen_results(**{"gate.wn": 0.555, "gate.wp": 0.84})
    sizing.write_sizes(path, chosen, "test")
    assert sizing.compare_sizes(path, chosen) == []


def test_unequal_width_is_a_difference_in_both_orders(tmp_path):
    first = chosen_results(**{"gate.wn": 0.555, "gate.wp": 0.84})
    second = chosen_results(**{"gate.wn": 0.56, "gate.wp": 0.84})
    for written, rebuilt in ((first, second), (second, first)):
        path = tmp_path / "sized.toml"
        sizing.write_sizes(path, written, "test")
        (difference,) = sizing.compare_sizes(path, rebuilt)
        assert difference.startswith("MAJ3P_X1 gate.wn:")


def test_cell_on_one_side_only_is_a_difference(tmp_path):
    path = tmp_path / "sized.toml"
    sizing.write_sizes(path, chosen_results(**{"gate.wn": 0.555}), "test")
    assert sizing.compare_sizes(path, {}) == [f"MAJ3P_X1 is in {path} but was not sized in this run"]
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    assert sizing.compare_sizes(empty, chosen_results(**{"gate.wn": 0.555})) == [f"MAJ3P_X1 was sized but is not in {empty}"]


def test_missing_or_garbled_committed_choice_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no committed choice"):
        sizing.compare_sizes(tmp_path / "none.toml", chosen_results(**{"gate.wn": 0.555}))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[MAJ3P_X1\nbase = ")
    with pytest.raises(sizing.SizingError, match="no committed choice"):
        sizing.compare_sizes(garbled, chosen_results(**{"gate.wn": 0.555}))


def record_rows(text, base):
    """{candidate: [cells of its row]} of the base cell's table in the sizing record."""
    lines = text.split(f"\n{base} (chosen as ", 1)[1].split(".. list-table::", 1)[1].splitlines()[1:]
    table = []
    for line in lines:
        if line and not line.startswith(" "):
            break
        table.append(line)
    rows = {}
    for row in "\n".join(table).split("   * - ")[2:]:
        cells = [line.strip().removeprefix("- ") for line in row.strip().splitlines()]
        rows[int(cells[0])] = cells[1:]
    return rows


def test_record_names_its_generator_and_the_chosen_candidates():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    assert f"written by ``{sizing.COMMAND}" in text
    chosen = sizes()
    for base, target in sizing.TARGETS.items():
        number = re.search(rf"{base} \(chosen as {target['name']}: candidate (\d+)\)", text)
        assert number
        rows = record_rows(text, base)
        assert len(rows) <= sizing.CANDIDATES
        entry = {key: value for key, value in chosen[target["name"]].items() if key != "base"}
        row = rows[int(number[1])]
        assert [float(value) for value in row[:len(entry)]] == [entry[key] for key in sorted(entry)]
        least = min(float(cells[-1]) for cells in rows.values() if cells[-2] != "failed")
        assert float(row[-1]) == least


# a second simulation: the loop's figures for the unsized MAJ3_X1, drawn and extracted again under another name
# and simulated alone, against the committed energy_maj3p bench run with both sides on the library's own extraction
def bench_figures(tmp_path):
    corner = next(corner for corner in corners(ROOT / "signoff" / "fuma.limits.toml") if corner.process == "tt")
    title, body = (ROOT / "benches" / "energy_maj3p.sp").read_text().split("\n", 1)
    includes = [f".include {EXTRACTED / name}.spice" for name in ("MAJ3P_X1", "MAJ3_X1", "INV_X1")]
    text = run("\n".join([title, *model_lines(corner), f".param vdd={corner.vdd:g}", *includes, body]),
               tmp_path, "bench")
    return sizing.read_figures(text, "unsized"), sizing.read_figures(text, "sized")


def test_candidate_against_the_energy_bench(tmp_path):
    missing = [name for name in ("MAJ3P_X1", "MAJ3_X1", "INV_X1") if not (EXTRACTED / f"{name}.spice").is_file()]
    assert not missing, f"run make extract first: no extracted {missing}"
    corner = next(corner for corner in corners(ROOT / "signoff" / "fuma.limits.toml") if corner.process == "tt")
    work = ROOT / "build" / "test-sizing"
    shutil.rmtree(work, ignore_errors=True)
    base = sizing.base_widths("MAJ3_X1", str(HDL21))
    try:
        candidate = sizing.evaluate(("MAJ3_X1", 900, base, str(work / "c900"), corner, str(HDL21)))
    finally:
        (EXTRACTED / "MAJ3_X1_C900.spice").unlink(missing_ok=True)
    assert not candidate.failure, candidate.failure
    unsized, sized = bench_figures(tmp_path)
    figures = dict(candidate.figures)
    # the drawings are the same, so every figure agrees within 2 %; the sized side's delay lies over 3 % away,
    # so a swapped side is caught as well as a factor of 2
    for name in ("delay_ps", "energy_fj", "input_fj", "pdp_fj"):
        assert figures[name] == pytest.approx(unsized[name], rel=0.02), name
    assert abs(figures["delay_ps"] / sized["delay_ps"] - 1) > 0.03


# the generator's widths
def generator(*arguments, cwd=ROOT):
    return subprocess.run([str(HDL21), "-m", "fuma.circuits", *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, timeout=300)


def test_generator_writes_a_set_width_under_its_name(tmp_path):
    result = generator(tmp_path, "MAJ3_X1", "--name", "MAJ3_X1_C999", "--set", "gate.wn=0.555")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "MAJ3_X1_C999.spice").read_text()
    assert ".SUBCKT MAJ3_X1_C999" in text
    assert text.count("w='0.555u'") == 5
    assert text.count("w='0.74u'") == 1


def test_generator_shows_the_widths():
    result = generator("build/spice", "MAJ3_X1", "--show")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == {"MAJ3_X1": {"gate.wn": 0.74, "gate.wp": 1.12, "output.wn": 0.74, "output.wp": 1.12}}


@pytest.mark.parametrize("setting, message", [
    ("gate.wn=0.552", "5 nm grid"),
    ("gate.wl=0.5", "no width gate.wl"),
    ("gate.wn", "group.field=um"),
])
def test_generator_refuses_a_bad_width(tmp_path, setting, message):
    result = generator(tmp_path, "MAJ3_X1", "--set", setting)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.glob("*.spice"))


def test_sized_cells_are_generated_from_the_committed_choice():
    result = generator("build/spice", "MAJ3P_X1", "FAP_X1", "--show")
    assert result.returncode == 0, result.stderr
    shown = json.loads(result.stdout)
    for name, entry in sizes().items():
        for key, value in entry.items():
            if key != "base":
                assert shown[name][key] == value, (name, key)
