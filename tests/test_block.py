from pathlib import Path

import pytest

from fuma import block

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "fuma_typ_1p20V_25C.lib"
CELLS = block.library(LIBERTY)

SYNTHESISED = """\
module pair (a, b, c, s, co);
  input a, b, c;
  output s, co;
  (* src = "x.v:1" *)
  FA_X1 _3_ (
    .A(a),
    .B(b),
    .CI(c),
    .S(s),
    .CO(co)
  );
endmodule

module top (a, b, c, s, co, y);
  input a, b, c;
  output s, co, y;
  wire [1:0] s2;
  // two copies and a vote
  pair add0 (.a(a), .b(b), .c(c), .s(s), .co(s2[0]));
  pair add1 (.a(a), .b(b), .c(c), .s(), .co(s2[1]));
  MAJ3_X1 \\vote.v  (.A(s2[0]), .B(s2[1]), .C(c), .Y(co));
  TIE _2_ (.HI(y));
endmodule
"""

FINAL = """\
module top (a, b, c, s, co, y);
 input a;
 input b;
 input c;
 output s;
 output co;
 output y;
 wire net1;
 wire \\s2[0] ;
 wire \\s2[1] ;

 TIE _2_ (.HI(y));
 FA_X1 \\add0/_3_  (.A(net1), .B(b), .CI(c), .S(s), .CO(\\s2[0] ));
 FA_X1 \\add1/_3_  (.A(net1), .B(b), .CI(c), .CO(\\s2[1] ));
 MAJ3_X1 \\vote.v  (.A(\\s2[0] ), .B(\\s2[1] ), .C(c), .Y(co));
 BUF_X2 input1 (.A(a), .X(net1));
endmodule
"""

ABC_LOG = """\
13. Executing SETUNDEF pass (replace undef values with defined constants).
abc -script /flow/scripts/abc_speed.script -liberty /lib/fuma_typ_1p20V_25C.lib -constr /objects/abc.constr

14. Executing ABC pass (technology mapping using ABC).

14.1. Extracting gate netlist of module `\\adder4' to `<abc-temp-dir>/input.blif'..

14.1.1. Executed ABC.
Extracted {first} gates and 0 wires to a netlist network with 0 inputs and 0 outputs.
Don't call ABC as there is nothing to map.

14.2. Extracting gate netlist of module `\\tmr_adder' to `<abc-temp-dir>/input.blif'..

14.2.1. Executed ABC.
Extracted {second} gates and 0 wires to a netlist network with 0 inputs and 0 outputs.
Don't call ABC as there is nothing to map.

15. Executing SPLITNETS pass (splitting up multi-bit signals).
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# parsing
def test_leaves_flatten_the_hierarchy(tmp_path):
    flat = block.leaves(write(tmp_path, "s.v", SYNTHESISED), "top")
    assert flat == {"add0/_3_": "FA_X1", "add1/_3_": "FA_X1", "vote.v": "MAJ3_X1", "_2_": "TIE"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no netlist"):
        block.leaves(tmp_path / "none.v", "top")


def test_netlist_without_module_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no module"):
        block.leaves(write(tmp_path, "s.v", "FA_X1 a (.A(x));\n"), "top")


def test_missing_top_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no module other"):
        block.leaves(write(tmp_path, "s.v", SYNTHESISED), "other")


def test_garbled_statement_fails(tmp_path):
    text = SYNTHESISED.replace("  TIE _2_ (.HI(y));", "  TIE = _2_ .HI(y);")
    with pytest.raises(block.BlockError, match="no instance"):
        block.leaves(write(tmp_path, "s.v", text), "top")


def test_library_is_read_from_liberty():
    assert {"FA_X1", "FAP_X1", "MAJ3_X1", "MAJ3P_X1", "MIN3_X1", "INV_X1", "BUF_X2", "TIE"} <= CELLS


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no Liberty"):
        block.library(tmp_path / "none.lib")


# mapped
def test_mapped_netlist_counts_its_cells(tmp_path):
    counts = block.check_mapped(write(tmp_path, "s.v", SYNTHESISED), "top", CELLS)
    assert counts == {"FA_X1": 2, "MAJ3_X1": 1, "TIE": 1}


@pytest.mark.parametrize("cell", ["\\$_AND_", "\\$fa", "FOO_X1"])
def test_leaf_that_is_no_library_cell_fails(tmp_path, cell):
    text = SYNTHESISED.replace("  TIE _2_ (.HI(y));", f"  TIE _2_ (.HI(y));\n  {cell} _9_ (.A(a), .Y(y));")
    with pytest.raises(block.BlockError, match="no library cell"):
        block.check_mapped(write(tmp_path, "s.v", text), "top", CELLS)


# abc
def test_abc_given_nothing_passes(tmp_path):
    assert block.check_abc(write(tmp_path, "y.log", ABC_LOG.format(first=0, second=0))) == ["adder4", "tmr_adder"]


@pytest.mark.parametrize("first, second, module", [(1, 0, "adder4"), (0, 3, "tmr_adder")])
def test_abc_given_a_gate_fails(tmp_path, first, second, module):
    with pytest.raises(block.BlockError, match=f"given {first or second} gates of {module}"):
        block.check_abc(write(tmp_path, "y.log", ABC_LOG.format(first=first, second=second)))


def test_quiet_log_fails(tmp_path):
    text = "\n".join(line for line in ABC_LOG.format(first=0, second=0).splitlines() if not line.startswith(("Extracted", "Don't")))
    with pytest.raises(block.BlockError, match="not yosys's whole log"):
        block.check_abc(write(tmp_path, "y.log", text))


def test_log_without_liberty_abc_fails(tmp_path):
    text = ABC_LOG.format(first=0, second=0).replace(" -liberty /lib/fuma_typ_1p20V_25C.lib", "")
    with pytest.raises(block.BlockError, match="no abc run with a Liberty"):
        block.check_abc(write(tmp_path, "y.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no synthesis log"):
        block.check_abc(tmp_path / "none.log")


# kept
def test_final_netlist_with_port_buffers_is_kept(tmp_path):
    added = block.check_kept(write(tmp_path, "s.v", SYNTHESISED), write(tmp_path, "f.v", FINAL), "top")
    assert added == {"BUF_X2": 1}


@pytest.mark.parametrize("before, after, message", [
    ("FA_X1 \\add1/_3_ ", "FAP_X1 \\add1/_3_ ", "add1/_3_ is FAP_X1, synthesised as FA_X1"),
    (" FA_X1 \\add1/_3_  (.A(net1), .B(b), .CI(c), .CO(\\s2[1] ));\n", "", "add1/_3_ .FA_X1. is gone"),
    (" BUF_X2 input1", " INV_X1 input1", "input1 .INV_X1. was added"),
])
def test_final_netlist_that_changed_fails(tmp_path, before, after, message):
    final = FINAL.replace(before, after)
    assert final != FINAL
    with pytest.raises(block.BlockError, match=message):
        block.check_kept(write(tmp_path, "s.v", SYNTHESISED), write(tmp_path, "f.v", final), "top")


# votes
def test_votes_on_distinct_nets_pass(tmp_path):
    assert block.check_votes(write(tmp_path, "f.v", FINAL), "top") == 1


@pytest.mark.parametrize("pin", ["A", "B"])
def test_vote_with_two_copies_on_one_net_fails(tmp_path, pin):
    final = FINAL.replace(f".{pin}(\\s2[{'AB'.index(pin)}] )", f".{pin}(c)")
    assert final != FINAL
    with pytest.raises(block.BlockError, match="two copies on one net"):
        block.check_votes(write(tmp_path, "f.v", final), "top")


def test_vote_with_an_input_unconnected_fails(tmp_path):
    final = FINAL.replace(".B(\\s2[1] ), ", "")
    with pytest.raises(block.BlockError, match="unconnected"):
        block.check_votes(write(tmp_path, "f.v", final), "top")


def test_netlist_without_votes_fails(tmp_path):
    final = FINAL.replace(" MAJ3_X1 \\vote.v  (.A(\\s2[0] ), .B(\\s2[1] ), .C(c), .Y(co));\n", "")
    with pytest.raises(block.BlockError, match="no vote"):
        block.check_votes(write(tmp_path, "f.v", final), "top")


# equivalence, proved by yosys with the cells' Liberty functions
RTL = """\
module top (a, b, c, s, co, y);
  input a, b, c;
  output s, co, y;
  wire [1:0] sum = a + b + c;
  assign s = sum[0];
  assign co = (sum[1] & sum[1]) | (sum[1] & c) | (sum[1] & c);
  assign y = 1'b1;
endmodule
"""


def test_equivalent_netlist_passes(tmp_path):
    block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", FINAL), "top", LIBERTY, tmp_path / "eq")


@pytest.mark.parametrize("before, after", [
    ("MAJ3_X1 \\vote.v ", "MIN3_X1 \\vote.v "),
    (".HI(y)", ".LO(y)"),
    ("\\add0/_3_  (.A(net1)", "\\add0/_3_  (.A(b)"),
])
def test_changed_netlist_is_not_equivalent(tmp_path, before, after):
    final = FINAL.replace(before, after, 1)
    assert final != FINAL
    with pytest.raises(block.BlockError, match="does not compute"):
        block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", final), "top", LIBERTY, tmp_path / "eq")


def test_equivalence_without_a_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no file"):
        block.check_equivalent(tmp_path / "none.v", write(tmp_path, "f.v", FINAL), "top", LIBERTY, tmp_path / "eq")


def test_equivalence_without_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match="yosys is not on PATH"):
        block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", FINAL), "top", LIBERTY, tmp_path / "eq")
