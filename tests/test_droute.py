import pytest

from fuma.droute import (HALO, LISTED, Marker, PinShape, ReportError, by_kind, by_pin, by_source, later_passes, listed,
                         main, markers, passes, pin_shapes, place, report, resources, split, touched)

LOG = """\
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 336 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 4th guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

DRC = """\
violation type: Metal Spacing
	srcs: net:n1 net:n2
	bbox = (10.2900, 2.4150) - (10.4800, 2.6150) on Layer Metal2
violation type: Short
	srcs: net:n3 inst:u4
	congestion information: capacity 1 usage 2 overflow 1
	bbox = ( 20.0000, 1.0000 ) - ( 20.1000, 1.2000 ) on Layer Metal3
violation type: Recheck
	srcs: inst:u5
	bbox = (30.0000, 4.0000) - (30.2000, 4.2000) on Layer Metal2
"""

LATER = """\
violation type: Metal Spacing
	srcs: net:n1
	bbox = (10.2900, 2.4150) - (10.4800, 2.6150) on Layer Metal2
violation type: Metal Spacing
	srcs: net:n2 inst:u2
	bbox = (10.5600, 2.4150) - (10.6000, 2.6150) on Layer Metal2
"""

PINS = """\
inst u1 MAJ3_X1 R0 9.6000 0.0000 4.8000 5.0400
pin u1 B n1 Metal1 0.4000 2.3750 0.6900 2.6650
inst u2 MAJ3_X1 MX 10.5600 0.0000 4.8000 5.0400
pin u2 C n2 Metal1 0.0000 2.3750 0.2000 2.6650
inst u5 INV_X1 R0 29.0000 0.0000 1.4400 5.0400
pin u5 A n9 Metal1 1.0000 3.5000 1.2000 3.9000
"""

GRT = """\
[INFO GRT-0096] Final congestion report:
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
---------------------------------------------------------------------------------------
Metal1               0             0            0.00%             0 /  0 /  0
Metal2            2927           476           16.26%             0 /  0 /  0
Metal3            6118           850           13.89%             0 /  0 /  0
Metal4            5075           455            8.97%             0 /  0 /  0
---------------------------------------------------------------------------------------
Total            20371          1781            8.74%             0 /  0 /  0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def marker(box, nets=("n1",), instances=()):
    return Marker("Metal Spacing", "Metal2", box, tuple(nets), tuple(instances))


def shape(box, net="n1", pin="B", master="MAJ3_X1", instance="u1"):
    return PinShape(instance, master, pin, net, "Metal1", box)


# passes

def test_passes_count_every_kind_of_iteration(tmp_path):
    assert passes(write(tmp_path, "route.log", LOG)) == [3, 2, 0]


def test_passes_refuse_a_log_without_passes(tmp_path):
    with pytest.raises(ReportError, match="no detailed-routing pass"):
        passes(write(tmp_path, "route.log", "[INFO DRT-0194] Start detail routing.\n"))


def test_passes_refuse_an_uncounted_pass(tmp_path):
    with pytest.raises(ReportError, match="3 passes started and 2 counted"):
        passes(write(tmp_path, "route.log", LOG.replace("Number of violations = 0.", "stopped")))


def test_passes_refuse_a_missing_log(tmp_path):
    with pytest.raises(ReportError, match="no detailed-route log"):
        passes(tmp_path / "route.log")


# markers

def test_markers(tmp_path):
    found = markers(write(tmp_path, "drc.rpt", DRC))
    assert found == [
        Marker("Metal Spacing", "Metal2", (10.29, 2.415, 10.48, 2.615), ("n1", "n2"), ()),
        Marker("Short", "Metal3", (20.0, 1.0, 20.1, 1.2), ("n3",), ("u4",)),
        Marker("Recheck", "Metal2", (30.0, 4.0, 30.2, 4.2), (), ("u5",)),
    ]
    assert markers(write(tmp_path, "empty.rpt", "")) == []


@pytest.mark.parametrize("text, message", [
    (DRC.replace("on Layer Metal2\n", "on Metal2\n", 1), "unreadable box"),
    (DRC.replace("\tsrcs: net:n1 net:n2\n", "\tsrcs: pin:n1\n"), "unknown source"),
    (DRC + "Total 3\n", "unreadable line"),
    (DRC.rsplit("\tbbox", 1)[0], "the last marker has no box"),
    ("violation type: Short\nviolation type: Short\n", "a marker without its box"),
])
def test_markers_refuse_a_garbled_report(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        markers(write(tmp_path, "drc.rpt", text))


def test_markers_refuse_a_missing_report(tmp_path):
    with pytest.raises(ReportError, match="no DRC report"):
        markers(tmp_path / "drc.rpt")


# pins

def test_place_in_every_row_orientation():
    box = (0.4, 2.375, 0.69, 2.665)
    assert place(box, "R0", 10.0, 5.04, 4.8, 5.04) == (10.4, 7.415, 10.69, 7.705)
    assert place(box, "MX", 10.0, 5.04, 4.8, 5.04) == (10.4, 7.415, 10.69, 7.705)
    assert place((0.4, 1.0, 0.69, 1.2), "MX", 10.0, 5.04, 4.8, 5.04) == (10.4, 8.88, 10.69, 9.08)
    assert place((0.4, 1.0, 0.69, 1.2), "MY", 10.0, 5.04, 4.8, 5.04) == (14.11, 6.04, 14.4, 6.24)
    assert place((0.4, 1.0, 0.69, 1.2), "R180", 10.0, 5.04, 4.8, 5.04) == (14.11, 8.88, 14.4, 9.08)


def test_pin_shapes(tmp_path):
    found = pin_shapes(write(tmp_path, "pins.txt", PINS))
    assert found[0] == PinShape("u1", "MAJ3_X1", "B", "n1", "Metal1", (10.0, 2.375, 10.29, 2.665))
    assert found[1] == PinShape("u2", "MAJ3_X1", "C", "n2", "Metal1", (10.56, 2.375, 10.76, 2.665))


@pytest.mark.parametrize("text, message", [
    (PINS.replace(" MX ", " R90 "), "not a row orientation"),
    (PINS.replace("0.6900", "0.69x"), "unreadable number"),
    (PINS + "net n1\n", "unreadable line"),
    ("pin u1 B n1 Metal1 0.4 2.3 0.6 2.6\n", "not listed before it"),
    ("inst u1 MAJ3_X1 R0 9.6 0.0 4.8 5.04\n", "no pin shape"),
])
def test_pin_shapes_refuse_a_garbled_dump(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        pin_shapes(write(tmp_path, "pins.txt", text))


# markers to pins

@pytest.mark.parametrize("gap, found", [(HALO, [("MAJ3_X1", "B")]), (HALO + 0.005, [])])
def test_marker_just_past_the_halo(gap, found):
    pin = shape((1.0, 2.0, 1.29, 2.29))
    assert touched(marker((1.29 + gap, 2.0, 1.5 + gap, 2.2)), [pin]) == found


def test_marker_belongs_to_its_own_nets():
    pins = [shape((1.0, 2.0, 1.29, 2.29), net="n1"), shape((1.3, 2.0, 1.5, 2.29), net="n7", pin="C")]
    assert touched(marker((1.29, 2.0, 1.3, 2.29)), pins) == [("MAJ3_X1", "B")]
    assert touched(marker((1.29, 2.0, 1.3, 2.29), nets=("n1", "n7")), pins) == [("MAJ3_X1", "B"), ("MAJ3_X1", "C")]
    assert touched(marker((1.29, 2.0, 1.3, 2.29), nets=(), instances=("u1",)), pins) == [("MAJ3_X1", "B"), ("MAJ3_X1", "C")]
    assert touched(marker((1.29, 2.0, 1.3, 2.29), nets=(), instances=("u8",)), pins) == []


@pytest.mark.parametrize("first, second", [("B", "C"), ("C", "B")])
def test_groups_ranked_by_count_in_both_orders(first, second):
    pins = [shape((1.0, 2.0, 1.29, 2.29), pin=first, net="n1"), shape((5.0, 2.0, 5.29, 2.29), pin=second, net="n2")]
    found = [marker((1.3, 2.0, 1.4, 2.2), nets=("n1",))] * 2 + [marker((5.3, 2.0, 5.4, 2.2), nets=("n2",))]
    assert by_pin(found, pins) == [(("MAJ3_X1", first), 2), (("MAJ3_X1", second), 1)]
    assert by_pin(found[::-1], pins) == [(("MAJ3_X1", first), 2), (("MAJ3_X1", second), 1)]


def test_unplaced_markers_and_kinds():
    found = [marker((50.0, 2.0, 50.1, 2.2)), marker((1.3, 2.0, 1.4, 2.2))]
    assert by_pin(found, [shape((1.0, 2.0, 1.29, 2.29))]) == [(("-", "-"), 1), (("MAJ3_X1", "B"), 1)]
    kinds = [Marker("Short", "Metal3", (0, 0, 1, 1), (), ())] + [marker((0, 0, 1, 1))] * 2
    assert by_kind(kinds) == [(("Metal Spacing", "Metal2"), 2), (("Short", "Metal3"), 1)]
    assert by_kind(kinds[::-1]) == [(("Metal Spacing", "Metal2"), 2), (("Short", "Metal3"), 1)]


# global route

def test_resources(tmp_path):
    assert resources(write(tmp_path, "grt.log", GRT)) == (2927, 5075)


@pytest.mark.parametrize("text, message", [
    (GRT.replace("Final congestion report", "congestion"), "no final congestion report"),
    ("\n".join(line for line in GRT.splitlines() if not line.startswith("Metal4")), "no resource of Metal4"),
    (GRT.replace("Metal2            2927", "Metal2               0"), "no resource of Metal2"),
])
def test_resources_refuse_a_garbled_log(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        resources(write(tmp_path, "grt.log", text))


# violations and Recheck markers

def test_split_and_sources():
    found = markers_of_report()
    violations, rechecks = split(found)
    assert [marker.kind for marker in violations] == ["Metal Spacing", "Short"]
    assert [marker.kind for marker in rechecks] == ["Recheck"]
    assert [by_source(marker) for marker in found] == ["between two nets", "against a cell's own shapes",
                                                       "against a cell's own shapes"]
    assert by_source(marker((0, 0, 1, 1))) == "of one net alone"
    assert by_source(marker((0, 0, 1, 1), nets=())) == "with no source"


def markers_of_report():
    return [
        Marker("Metal Spacing", "Metal2", (10.29, 2.415, 10.48, 2.615), ("n1", "n2"), ()),
        Marker("Short", "Metal3", (20.0, 1.0, 20.1, 1.2), ("n3",), ("u4",)),
        Marker("Recheck", "Metal2", (30.0, 4.0, 30.2, 4.2), (), ("u5",)),
    ]


@pytest.mark.parametrize("count, shown", [(LISTED, True), (LISTED - 1, False)])
def test_groups_listed_from_three_markers(count, shown):
    groups = [(("MAJ3_X1", "C"), 7), (("MAJ3_X1", "B"), count), (("FA_X1", "A"), 1)]
    found = listed(groups)
    if shown:
        assert found == ([(("MAJ3_X1", "C"), 7), (("MAJ3_X1", "B"), count)], 1, 1)
    else:
        assert found == ([(("MAJ3_X1", "C"), 7)], count + 1, 2)


@pytest.mark.parametrize("first, second", [("B", "C"), ("C", "B")])
def test_listed_groups_of_unequal_count_in_both_orders(first, second):
    pins = [shape((1.0, 2.0, 1.29, 2.29), pin=first, net="n1"), shape((5.0, 2.0, 5.29, 2.29), pin=second, net="n2")]
    found = [marker((1.3, 2.0, 1.4, 2.2), nets=("n1",))] * 4 + [marker((5.3, 2.0, 5.4, 2.2), nets=("n2",))] * 3
    expected = ([(("MAJ3_X1", first), 4), (("MAJ3_X1", second), 3)], 0, 0)
    assert listed(by_pin(found, pins)) == expected
    assert listed(by_pin(found[::-1], pins)) == expected


def later(tmp_path, texts):
    for number, text in enumerate(texts, 1):
        write(tmp_path, f"drc.rpt-{number}.rpt", text)
    return tmp_path / "drc.rpt"


def test_later_passes(tmp_path):
    found = later_passes(later(tmp_path, [LATER, ""]), [3, 2, 0])
    assert [len(markers_of_pass) for markers_of_pass in found] == [2, 0]


def test_later_passes_refuse_a_missing_report(tmp_path):
    with pytest.raises(ReportError, match="no DRC report .*drc.rpt-2.rpt"):
        later_passes(later(tmp_path, [LATER]), [3, 2, 0])


def test_later_passes_refuse_a_count_of_another_run(tmp_path):
    with pytest.raises(ReportError, match="1 markers, where pass 2 of the log counted 2"):
        later_passes(later(tmp_path, [LATER.rsplit("violation type:", 1)[0], ""]), [3, 2, 0])


def test_later_passes_refuse_a_garbled_marker_line(tmp_path):
    with pytest.raises(ReportError, match="unreadable line"):
        later_passes(later(tmp_path, [LATER.replace("\tsrcs: net:n1\n", "\tsources net:n1\n"), ""]), [3, 2, 0])


# whole report

def test_report(tmp_path):
    text = report(write(tmp_path, "route.log", LOG), write(tmp_path, "drc.rpt", DRC), later(tmp_path, [LATER, ""]),
                  write(tmp_path, "pins.txt", PINS), write(tmp_path, "grt.log", GRT))
    assert text.splitlines() == [
        "passes: 3",
        "markers after each pass: 3 2 0",
        "violations after each pass: 2 2 0",
        "Recheck markers after each pass: 1 0 0",
        "first pass by type and layer:",
        "  Metal Spacing, Metal2: 1",
        "  Recheck, Metal2: 1",
        "  Short, Metal3: 1",
        "first pass by source, violations and Recheck markers:",
        "  against a cell's own shapes: 1 and 1",
        "  between two nets: 1 and 0",
        "  of one net alone: 0 and 0",
        "  with no source: 0 and 0",
        "first-pass violations by cell and pin, groups of 3 or more:",
        "  3 smaller groups: 3",
        "first-pass Recheck markers by cell and pin, groups of 3 or more:",
        "  1 smaller groups: 1",
        "vertical resource, Metal2 against Metal4: 2927 / 5075 = 0.577",
    ]


def test_report_lists_a_group_of_three(tmp_path):
    first = DRC + "".join("violation type: Metal Spacing\n\tsrcs: net:n9\n"
                          "\tbbox = (30.0000, 4.0000) - (30.2000, 4.2000) on Layer Metal2\n" for _ in range(3))
    log = LOG.replace("Number of violations = 3.", "Number of violations = 6.")
    text = report(write(tmp_path, "route.log", log), write(tmp_path, "drc.rpt", first), later(tmp_path, [LATER, ""]),
                  write(tmp_path, "pins.txt", PINS), write(tmp_path, "grt.log", GRT))
    assert "first-pass violations by cell and pin, groups of 3 or more:\n  INV_X1 A: 3\n  3 smaller groups: 3\n" in text


def test_report_refuses_a_first_pass_of_another_run(tmp_path):
    with pytest.raises(ReportError, match="2 markers, where the first pass of .* counted 3"):
        report(write(tmp_path, "route.log", LOG), write(tmp_path, "drc.rpt", DRC.split("violation type: Recheck")[0]),
               later(tmp_path, [LATER, ""]), write(tmp_path, "pins.txt", PINS), write(tmp_path, "grt.log", GRT))


def test_command_line(tmp_path, capsys):
    paths = [write(tmp_path, name, text) for name, text in
             (("route.log", LOG), ("drc.rpt", DRC), ("pins.txt", PINS), ("grt.log", GRT))]
    argv = ["--log", str(paths[0]), "--first", str(paths[1]), "--later", str(later(tmp_path, [LATER, ""])),
            "--pins", str(paths[2]), "--grt", str(paths[3])]
    assert main(argv + ["--out", str(tmp_path / "report.txt")]) == 0
    assert (tmp_path / "report.txt").read_text() == capsys.readouterr().out
    assert main(argv[:-1] + [str(tmp_path / "none.log")]) == 1
    assert "no global-route log" in capsys.readouterr().err
