import os
import re
from pathlib import Path

import pytest

from fuma.characterise.compare import LibertyError, Summary, compare, exceeded, main, parse, read, rst, shared


def library(delays, slews=(0.5, 0.6, 0.7, 0.8), energies=(0.01, 0.02, 0.0, -0.0001), capacitance=0.002,
            loads="0.001, 0.3", extra="", fall="delay_2x2"):
    def values(numbers):
        return f'"{numbers[0]:g}, {numbers[1]:g}", "{numbers[2]:g}, {numbers[3]:g}"'
    return f"""/* a small library */
library (small) {{
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }}
  cell (INV_X1) {{
    area : 7.2576;
    pin (Y) {{
      direction : "output";
      timing () {{
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {{
          index_2 ("{loads}");
          values ({values(delays)});
        }}
        rise_transition (delay_2x2) {{
          values ( \\
            {values(slews)} \\
          );
        }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (delay_2x2) {{
          values ({values(energies)});
        }}
        fall_power ({fall}) {{
          values ({values((0, 0, 0, 0)) if fall == "delay_2x2" else '"0"'});
        }}
      }}
{extra}
    }}
    pin (A) {{
      direction : "input";
      rise_capacitance : {capacitance:g};
    }}
  }}
}}
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def summaries(tmp_path, reference, other):
    return {summary.kind: summary for summary in compare(read(write(tmp_path, "a.lib", reference), ["INV_X1"]),
                                                           read(write(tmp_path, "b.lib", other), ["INV_X1"]))}


def test_equal_libraries_differ_by_nothing(tmp_path):
    found = summaries(tmp_path, library((1, 2, 3, 4)), library((1, 2, 3, 4)))
    assert list(found) == ["delay", "slew", "energy", "capacitance"]
    assert all(summary.median == 0 and summary.worst == 0 for summary in found.values())
    assert found["delay"].points == 4 and found["capacitance"].points == 1


def test_median_and_worst_of_one_kind(tmp_path):
    found = summaries(tmp_path, library((1, 2, 4, 10)), library((1.01, 2, 3.8, 10.3)))["delay"]
    assert found.median == pytest.approx((1 + 3) / 2)
    assert found.worst == pytest.approx(-5)
    assert found.at == "INV_X1/Y/A/combinational/cell_rise [1][0]"


@pytest.mark.parametrize("other, worst, at", [
    ((1.02, 2.1, 3, 4), 5, "[0][1]"),
    ((1.1, 2.04, 3, 4), 10, "[0][0]"),
])
def test_worst_point_in_either_order(tmp_path, other, worst, at):
    found = summaries(tmp_path, library((1, 2, 3, 4)), library(other))["delay"]
    assert found.worst == pytest.approx(worst)
    assert found.at.endswith(at)


def test_energy_near_zero_is_taken_against_the_table_floor(tmp_path):
    # 0.0001 pJ off a zero entry is 0.5 % of the table's largest entry, 0.02 pJ, not infinite
    found = summaries(tmp_path, library((1, 2, 3, 4)), library((1, 2, 3, 4), energies=(0.01, 0.02, 0.0001, -0.0001)))
    assert found["energy"].worst == pytest.approx(50)
    assert found["energy"].at.endswith("[1][0]")


def test_energy_is_rise_plus_fall_and_a_scalar_holds_everywhere(tmp_path):
    scalar = library((1, 2, 3, 4), fall="scalar")
    found = summaries(tmp_path, library((1, 2, 3, 4)), scalar)
    assert found["energy"].points == 4 and found["energy"].worst == 0
    lone = re.sub(r"        fall_power \(delay_2x2\) \{\n.*?\n        \}\n", "", library((1, 2, 3, 4)), flags=re.S)
    with pytest.raises(LibertyError, match="without both rise_power and fall_power"):
        read(write(tmp_path, "c.lib", lone), ["INV_X1"])


def test_bound_just_past_and_at():
    found = [Summary("delay", 49, 0.1, 0.9, "x"), Summary("slew", 49, 0.1001, -1.0, "y"), Summary("energy", 49, 0.05, -1.0001, "z")]
    assert exceeded(found, 0.1, 1.0) == ["slew", "energy"]
    assert exceeded(found) == []


def test_command_fails_past_its_bound(tmp_path, capsys):
    reference = write(tmp_path, "a.lib", library((1, 2, 3, 4)))
    other = write(tmp_path, "b.lib", library((1, 2, 3, 4.1)))
    main([str(reference), str(other), "--cells", "INV_X1", "--worst-max", "2.6"])
    with pytest.raises(SystemExit, match="delay past the bound"):
        main([str(reference), str(other), "--cells", "INV_X1", "--worst-max", "2.4"])
    out = tmp_path / "table.rst"
    main([str(reference), str(other), "--cells", "INV_X1", "--out", str(out), "--title", "a run"])
    assert out.read_text() == rst(compare(read(reference, ["INV_X1"]), read(other, ["INV_X1"])), "a run")
    assert "+2.500" in out.read_text()


# a table kind's own bounds, as the accuracy table against the reference run uses them
def test_kind_bound_just_past_and_at():
    found = [Summary("delay", 49, 0.1, 0.5, "x"), Summary("slew", 49, 0.3, -1.0, "y"), Summary("energy", 49, 2.0, 30.0, "z")]
    bounds = {"delay": (0.1, 0.5), "slew": (0.3, 1.0), "energy": (2.0, 30.0)}
    assert exceeded(found, bounds=bounds) == []
    assert exceeded(found, bounds=bounds | {"delay": (0.0999, 0.5)}) == ["delay"]
    assert exceeded(found, bounds=bounds | {"slew": (0.3, 0.9999)}) == ["slew"]
    # a kind without its own bound takes the common ones
    assert exceeded(found, 1.0, 1.0, {"energy": (2.0, 30.0)}) == []
    assert exceeded(found, 1.0, 0.9, {"energy": (2.0, 30.0)}) == ["slew"]


def test_kind_bound_of_an_absent_kind_fails():
    with pytest.raises(LibertyError, match="no table of kind pulse width"):
        exceeded([Summary("delay", 49, 0.1, 0.5, "x")], bounds={"pulse width": (1, 1)})


def test_command_fails_past_a_kind_bound(tmp_path, capsys):
    reference = write(tmp_path, "a.lib", library((1, 2, 3, 4)))
    other = write(tmp_path, "b.lib", library((1, 2, 3, 4.1), slews=(0.5, 0.6, 0.7, 0.81)))
    main([str(reference), str(other), "--cells", "INV_X1", "--bound", "delay=1,2.6", "--bound", "slew=1,1.3"])
    with pytest.raises(SystemExit, match="compare: slew past the bound"):
        main([str(reference), str(other), "--cells", "INV_X1", "--bound", "delay=1,2.6", "--bound", "slew=1,1.2"])
    with pytest.raises(SystemExit, match="compare: delay past the bound"):
        main([str(reference), str(other), "--cells", "INV_X1", "--bound", "delay=1,2.4"])


@pytest.mark.parametrize("bound", ["delay", "delay=1", "delay=1,x", "=1,2", "delay=1,2,3", "delay=-1,2"])
def test_garbled_kind_bound_fails(tmp_path, bound, capsys):
    reference = write(tmp_path, "a.lib", library((1, 2, 3, 4)))
    with pytest.raises(SystemExit):
        main([str(reference), str(reference), "--cells", "INV_X1", "--bound", bound])
    assert "KIND=MEDIAN,WORST" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    extra = """      timing () {
        related_pin : "B";
        cell_fall (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }"""
    with pytest.raises(LibertyError, match="INV_X1/Y/B/combinational/cell_fall in the compared library"):
        summaries(tmp_path, library((1, 2, 3, 4), extra=extra), library((1, 2, 3, 4)))
    with pytest.raises(LibertyError, match="in the reference library"):
        summaries(tmp_path, library((1, 2, 3, 4)), library((1, 2, 3, 4), extra=extra))


def test_different_grids_fail(tmp_path):
    with pytest.raises(LibertyError, match="different grids"):
        summaries(tmp_path, library((1, 2, 3, 4)), library((1, 2, 3, 4), loads="0.001, 0.6"))


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        read(tmp_path / "none.lib")
    with pytest.raises(LibertyError, match="no cell BUF_X2"):
        read(write(tmp_path, "a.lib", library((1, 2, 3, 4))), ["BUF_X2"])
    with pytest.raises(SystemExit, match="no such Liberty file"):
        main([str(tmp_path / "none.lib"), str(tmp_path / "none.lib"), "--cells", "INV_X1"])


@pytest.mark.parametrize("text, message", [
    (library((1, 2, 3, 4))[:-4], "ends inside a group"),
    (library((1, 2, 3, 4)).replace("area : 7.2576;", "area : 7.2576"), "no closing semicolon"),
    (library((1, 2, 3, 4)).replace('"1, 2", "3, 4"', '"1, 2", "3, x"'), "no number"),
    (library((1, 2, 3, 4)).replace('"1, 2", "3, 4"', '"1, 2", "3"'), "3 values for a 2 by 2 table"),
    (library((1, 2, 3, 4)).replace("area : 7.2576;", "area 7.2576;"), "not ':' or '\\('"),
    (library((1, 2, 3, 4)) + "cell (X) { }\n", "text follows the library group"),
    (library((1, 2, 3, 4)).replace("library (small)", "cell (small)"), "not library"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    with pytest.raises(LibertyError, match=message):
        read(write(tmp_path, "a.lib", text), ["INV_X1"])


def test_parse_keeps_groups_and_attributes():
    top = parse('library (x) { a : 1; b ("2, 3"); cell (c) { d : "e"; } }')
    assert top.kind == "library" and top.args == ["x"]
    assert top.attributes == {"a": "1", "b": ["2, 3"]}
    assert top.children("cell")[0].attributes == {"d": "e"}


def test_kit_library_reads():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    found = read(kit, ["sg13g2_buf_2", "sg13g2_dfrbp_1"])
    kinds = {kind for kind, _ in found.values()}
    assert kinds == {"delay", "slew", "energy", "capacitance", "setup", "hold", "recovery", "removal", "pulse width"}
    table = found["sg13g2_buf_2", "X", "A", "", "combinational", "cell_rise"][1]
    assert table.index_2 == (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    assert len(table.values) == 49


def test_common_tables_and_the_count_left_out(tmp_path):
    extra = """      timing () {
        related_pin : "B";
        cell_fall (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }"""
    reference = read(write(tmp_path, "a.lib", library((1, 2, 3, 4), extra=extra)), ["INV_X1"])
    other = read(write(tmp_path, "b.lib", library((1, 2, 3, 4.4))), ["INV_X1"])
    first, second, only_reference, only_other = shared(reference, other)
    assert (only_reference, only_other) == (1, 0)
    assert compare(first, second)[0].worst == pytest.approx(10)
    out = tmp_path / "table.rst"
    main([str(tmp_path / "a.lib"), str(tmp_path / "b.lib"), "--cells", "INV_X1", "--common", "--out", str(out)])
    assert "Tables left out: 1 of the reference, 0 of the other." in out.read_text()


def test_nothing_in_common_fails(tmp_path):
    reference = read(write(tmp_path, "a.lib", library((1, 2, 3, 4))), ["INV_X1"])
    renamed = read(write(tmp_path, "b.lib", library((1, 2, 3, 4)).replace("INV_X1", "INV_X2")), ["INV_X2"])
    with pytest.raises(LibertyError, match="no table in common"):
        shared(reference, renamed)
