import json

import pytest

from fuma.characterise.agreement import AgreementError, difference, items, main, summary


def text(table, low, high=None):
    ngspice = f"{low:g} to {high:g}" if high is not None else f"{low:g}"
    return f"the table gives {table:g} ps at slew 174 ps (a straight ramp), load 108 fF; ngspice {ngspice} ps"


def report(tmp_path, entries, extra=()):
    found = [{"name": f"INV_X1/typ_1p20V_25C/{kind}/A-Y/{edge}", "status": "pass", "text": text(*values)}
             for kind, edge, values in entries]
    found += list(extra)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "open", "checks": {"arcs": {"status": "pass", "items": found}}}))
    return path


PLAIN = [("delay", "rise", (101.0, 100.0)), ("delay", "fall", (200.0, 200.0)), ("delay", "fall", (99.8, 100.0)),
         ("slew", "rise", (50.0, 50.0)), ("slew", "fall", (80.4, 80.0))]


def test_median_and_worst_of_each_kind(tmp_path):
    found = summary(items(report(tmp_path, PLAIN)))
    count, median, (worst, name) = found["delay"]
    assert count == 3 and median == pytest.approx(0.2) and worst == pytest.approx(1.0) and name.endswith("delay/A-Y/rise")
    count, median, (worst, _) = found["slew"]
    assert count == 2 and median == pytest.approx(0.25) and worst == pytest.approx(0.5)


@pytest.mark.parametrize("entries, worst, edge", [
    ([("delay", "rise", (101.0, 100.0)), ("delay", "fall", (98.0, 100.0)), ("slew", "rise", (1.0, 1.0))], -2.0, "fall"),
    ([("delay", "fall", (98.0, 100.0)), ("delay", "rise", (101.0, 100.0)), ("slew", "rise", (1.0, 1.0))], -2.0, "fall"),
    ([("delay", "rise", (103.0, 100.0)), ("delay", "fall", (98.0, 100.0)), ("slew", "rise", (1.0, 1.0))], 3.0, "rise"),
    ([("delay", "fall", (98.0, 100.0)), ("delay", "rise", (103.0, 100.0)), ("slew", "rise", (1.0, 1.0))], 3.0, "rise"),
])
def test_worst_item_in_either_order(tmp_path, entries, worst, edge):
    _, _, (found, name) = summary(items(report(tmp_path, entries)))["delay"]
    assert found == pytest.approx(worst) and name.endswith(edge)


def test_a_delay_of_several_states_is_held_to_the_slowest():
    assert difference("delay", 361.6, 334.8, 361.4) == pytest.approx(0.2 / 361.4 * 100)
    assert difference("delay", 334.8, 334.8, 361.4) == pytest.approx(-26.6 / 361.4 * 100)


def test_a_slew_of_several_states_is_held_to_their_range():
    assert difference("slew", 85.0, 81.67, 92.71) == 0.0
    assert difference("slew", 81.48, 81.67, 92.71) == pytest.approx(-0.19 / 81.67 * 100)
    assert difference("slew", 93.0, 81.67, 92.71) == pytest.approx(0.29 / 92.71 * 100)


def test_a_slew_of_several_states_counts_in_the_worst_alone(tmp_path):
    entries = PLAIN + [("slew", "rise", (85.0, 81.67, 92.71)), ("slew", "rise", (95.0, 81.67, 92.71))]
    found = items(report(tmp_path, entries))
    assert [ranged for *_, ranged in found] == [False] * len(PLAIN) + [True, True]
    count, median, (worst, _) = summary(found)["slew"]
    assert count == 4 and median == pytest.approx(0.25) and worst == pytest.approx(2.29 / 92.71 * 100)
    # a delay of several states is held to the slowest and counts in the median
    delays = [("delay", "rise", (361.6, 334.8, 361.4)), ("slew", "rise", (50.0, 50.0))]
    count, median, _ = summary(items(report(tmp_path, delays)))["delay"]
    assert count == 1 and median == pytest.approx(0.2 / 361.4 * 100)


def test_other_kinds_are_left_out(tmp_path):
    energy = {"name": "INV_X1/typ_1p20V_25C/energy/Y", "status": "pass", "text": "rise_power plus fall_power is 3.5 fJ"}
    assert len(items(report(tmp_path, PLAIN, [energy]))) == len(PLAIN)


def test_bound_just_past_and_at(tmp_path, capsys):
    path = report(tmp_path, PLAIN)
    main([str(path), "--median-max", "0.2501", "--worst-max", "1.0001"])
    with pytest.raises(SystemExit, match="agreement: slew past the bound"):
        main([str(path), "--median-max", "0.2499", "--worst-max", "1.0001"])
    with pytest.raises(SystemExit, match="agreement: delay past the bound"):
        main([str(path), "--median-max", "0.2501", "--worst-max", "0.9999"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="agreement: .*no sign-off report"):
        main([str(tmp_path / "absent.json")])


@pytest.mark.parametrize("body", ["{", '{"checks": {}}', '{"checks": {"arcs": {"status": "pass"}}}', "[1, 2]"])
def test_garbled_report_fails(tmp_path, body):
    path = tmp_path / "report.json"
    path.write_text(body)
    with pytest.raises(AgreementError, match="no arcs check with items"):
        items(path)


@pytest.mark.parametrize("garbled", [
    "the table gives 101 ps at slew 174 ps (a straight ramp), load 108 fF; ngspice failed",
    "the table gives 101 ns at slew 174 ps (a straight ramp), load 108 fF; ngspice 100 ns",
    "the table gives 101 ps at slew 174 ps (a straight ramp), load 108 fF; ngspice 100 ps, and more",
    "",
])
def test_unread_item_text_fails(tmp_path, garbled):
    odd = {"name": "INV_X1/typ_1p20V_25C/delay/A-Y/rise", "status": "pass", "text": garbled}
    with pytest.raises(AgreementError, match="unread item text"):
        items(report(tmp_path, PLAIN, [odd]))


@pytest.mark.parametrize("values", [(101.0, 0.0), (101.0, -5.0), (101.0, 120.0, 110.0)])
def test_resimulated_time_that_is_no_time_fails(tmp_path, values):
    with pytest.raises(AgreementError, match="is no time"):
        items(report(tmp_path, [("delay", "rise", values)]))


def test_report_without_a_kind_fails(tmp_path):
    with pytest.raises(AgreementError, match="no slew item of one side state"):
        summary(items(report(tmp_path, PLAIN[:3])))
    with pytest.raises(AgreementError, match="no slew item of one side state"):
        summary(items(report(tmp_path, PLAIN[:3] + [("slew", "rise", (85.0, 81.67, 92.71))])))
    energy = {"name": "INV_X1/typ_1p20V_25C/energy/Y", "status": "pass", "text": "rise_power plus fall_power is 3.5 fJ"}
    with pytest.raises(AgreementError, match="holds no delay or slew item"):
        items(report(tmp_path, [], [energy]))
