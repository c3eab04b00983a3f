from pathlib import Path

import pytest

from fuma import block

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "fuma_typ_1p20V_25C.lib"
CELLS = block.library(LIBERTY)
EXPECTED = ["adder4", "tmr_adder"]

# a one-bit adder in three copies with its sum and carry voted, as synthesis and the flow write it
SYNTHESISED = """\
module bit1 (a, b, c, s, co);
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
  wire [2:0] s3, co3;
  // three copies and two votes
  bit1 add0 (.a(a), .b(b), .c(c), .s(s3[0]), .co(co3[0]));
  bit1 add1 (.a(a), .b(b), .c(c), .s(s3[1]), .co(co3[1]));
  bit1 add2 (.a(a), .b(b), .c(c), .s(s3[2]), .co(co3[2]));
  MAJ3_X1 \\vote0.vote  (.A(s3[0]), .B(s3[1]), .C(s3[2]), .Y(s));
  MAJ3_X1 \\vote1.vote  (.A(co3[0]), .B(co3[1]), .C(co3[2]), .Y(co));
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
 wire \\s3[0] ;
 wire \\s3[1] ;
 wire \\s3[2] ;
 wire \\co3[0] ;
 wire \\co3[1] ;
 wire \\co3[2] ;

 TIE _2_ (.HI(y));
 FA_X1 \\add0/_3_  (.A(net1), .B(b), .CI(c), .S(\\s3[0] ), .CO(\\co3[0] ));
 FA_X1 \\add1/_3_  (.A(net1), .B(b), .CI(c), .S(\\s3[1] ), .CO(\\co3[1] ));
 FA_X1 \\add2/_3_  (.A(net1), .B(b), .CI(c), .S(\\s3[2] ), .CO(\\co3[2] ));
 MAJ3_X1 \\vote0.vote  (.A(\\s3[0] ), .B(\\s3[1] ), .C(\\s3[2] ), .Y(s));
 MAJ3_X1 \\vote1.vote  (.A(\\co3[0] ), .B(\\co3[1] ), .C(\\co3[2] ), .Y(co));
 BUF_X2 input1 (.A(a), .X(net1));
endmodule
"""

RTL = """\
module bit1 (a, b, c, s, co);
  input a, b, c;
  output s, co;
  assign {co, s} = a + b + c;
endmodule

module vote (a, b, c, y);
  input a, b, c;
  output y;
  assign y = (a & b) | (b & c) | (c & a);
endmodule

module top (a, b, c, s, co, y);
  input a, b, c;
  output s, co, y;
  wire [2:0] s3, co3;
  bit1 add0 (.a(a), .b(b), .c(c), .s(s3[0]), .co(co3[0]));
  bit1 add1 (.a(a), .b(b), .c(c), .s(s3[1]), .co(co3[1]));
  bit1 add2 (.a(a), .b(b), .c(c), .s(s3[2]), .co(co3[2]));
  vote vote0 (.a(s3[0]), .b(s3[1]), .c(s3[2]), .y(s));
  vote vote1 (.a(co3[0]), .b(co3[1]), .c(co3[2]), .y(co));
  assign y = 1'b1;
endmodule
"""

ABC_RUN = """\
abc -script /flow/scripts/abc_speed.script -liberty /lib/fuma_typ_1p20V_25C.lib -constr /objects/abc.constr

{step}. Executing ABC pass (technology mapping using ABC).

{step}.1. Extracting gate netlist of module `\\adder4' to `<abc-temp-dir>/input.blif'..

{step}.1.1. Executed ABC.
Extracted {first} gates and 0 wires to a netlist network with 0 inputs and 0 outputs.
Don't call ABC as there is nothing to map.

{step}.2. Extracting gate netlist of module `\\tmr_adder' to `<abc-temp-dir>/input.blif'..

{step}.2.1. Executed ABC.
Extracted {second} gates and 0 wires to a netlist network with 0 inputs and 0 outputs.
Don't call ABC as there is nothing to map.
"""


def abc_log(*runs):
    """A synthesis log with one abc run with the Liberty for each (first, second) gate count."""
    lines = ["13. Executing SETUNDEF pass (replace undef values with defined constants)."]
    for k, (first, second) in enumerate(runs):
        lines.append(ABC_RUN.format(step=14 + 2 * k, first=first, second=second))
        lines.append(f"{15 + 2 * k}. Executing SPLITNETS pass (splitting up multi-bit signals).\n")
    return "\n".join(lines)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(text, before, after):
    result = text.replace(before, after)
    assert result != text, before
    return result


# parsing
def test_leaves_flatten_the_hierarchy(tmp_path):
    flat = block.leaves(write(tmp_path, "s.v", SYNTHESISED), "top")
    assert flat == {"add0/_3_": "FA_X1", "add1/_3_": "FA_X1", "add2/_3_": "FA_X1", "vote0.vote": "MAJ3_X1",
                    "vote1.vote": "MAJ3_X1", "_2_": "TIE"}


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
    text = changed(SYNTHESISED, "  TIE _2_ (.HI(y));", "  TIE = _2_ .HI(y);")
    with pytest.raises(block.BlockError, match="no instance"):
        block.leaves(write(tmp_path, "s.v", text), "top")


def test_ports_of_the_top():
    assert block.ports(ROOT / "block" / "tmr_adder.v", "tmr_adder") == {
        "a": "input", "b": "input", "ci": "input", "s": "output", "co": "output", "version": "output"}


@pytest.mark.parametrize("net, port", [("a", "a"), ("s[3]", "s"), ("\\s[3]", None), ("\\a", "a"), ("net1", None)])
def test_port_of_a_net(net, port):
    assert block.port_of(net, {"a": "input", "s": "output"}) == port


# the library
def test_library_is_read_from_liberty():
    assert {"FA_X1", "FAP_X1", "MAJ3_X1", "MAJ3P_X1", "MIN3_X1", "INV_X1", "BUF_X2", "TIE"} <= set(CELLS)
    assert CELLS["FA_X1"] == {"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output"}
    assert CELLS["TIE"] == {"HI": "output", "LO": "output"}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no Liberty"):
        block.library(tmp_path / "none.lib")


def test_pin_without_direction_fails(tmp_path):
    text = LIBERTY.read_text()
    garbled = text.replace('direction : "output";', "", 1)
    assert garbled != text
    with pytest.raises(block.BlockError, match="has no direction"):
        block.library(write(tmp_path, "g.lib", garbled))


# mapped
def test_mapped_netlist_counts_its_cells(tmp_path):
    counts = block.check_mapped(write(tmp_path, "s.v", SYNTHESISED), "top", CELLS)
    assert counts == {"FA_X1": 3, "MAJ3_X1": 2, "TIE": 1}


@pytest.mark.parametrize("cell", ["\\$_AND_", "\\$fa", "FOO_X1"])
def test_leaf_that_is_no_library_cell_fails(tmp_path, cell):
    text = changed(SYNTHESISED, "  TIE _2_ (.HI(y));", f"  TIE _2_ (.HI(y));\n  {cell} _9_ (.A(a), .Y(y));")
    with pytest.raises(block.BlockError, match="no library cell"):
        block.check_mapped(write(tmp_path, "s.v", text), "top", CELLS)


# abc
def test_abc_given_nothing_passes(tmp_path):
    assert block.check_abc(write(tmp_path, "y.log", abc_log((0, 0))), EXPECTED) == EXPECTED
    assert block.check_abc(write(tmp_path, "y.log", abc_log((0, 0), (0, 0))), EXPECTED) == EXPECTED


@pytest.mark.parametrize("first, second, module", [(1, 0, "adder4"), (0, 3, "tmr_adder")])
def test_abc_given_a_gate_fails(tmp_path, first, second, module):
    with pytest.raises(block.BlockError, match=f"given {first or second} gates of {module}"):
        block.check_abc(write(tmp_path, "y.log", abc_log((first, second))), EXPECTED)


@pytest.mark.parametrize("runs", [((12, 0), (0, 0)), ((0, 0), (12, 0))])
def test_abc_run_with_gates_fails_before_or_after_an_empty_one(tmp_path, runs):
    with pytest.raises(block.BlockError, match="given 12 gates of adder4"):
        block.check_abc(write(tmp_path, "y.log", abc_log(*runs)), EXPECTED)


def test_abc_run_not_given_a_module_fails(tmp_path):
    with pytest.raises(block.BlockError, match="was not given other"):
        block.check_abc(write(tmp_path, "y.log", abc_log((0, 0))), EXPECTED + ["other"])


def test_log_that_ends_inside_abc_fails(tmp_path):
    text = abc_log((0, 0))
    cut = text[:text.index("14.2. Extracting")]
    with pytest.raises(block.BlockError, match="ends inside the abc run"):
        block.check_abc(write(tmp_path, "y.log", cut), EXPECTED)


def test_quiet_log_fails(tmp_path):
    text = "\n".join(line for line in abc_log((0, 0)).splitlines() if not line.startswith(("Extracted", "Don't")))
    with pytest.raises(block.BlockError, match="not yosys's whole log"):
        block.check_abc(write(tmp_path, "y.log", text), EXPECTED)


def test_log_without_liberty_abc_fails(tmp_path):
    text = changed(abc_log((0, 0)), " -liberty /lib/fuma_typ_1p20V_25C.lib", "")
    with pytest.raises(block.BlockError, match="no abc run with a Liberty"):
        block.check_abc(write(tmp_path, "y.log", text), EXPECTED)


def test_missing_log_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no synthesis log"):
        block.check_abc(tmp_path / "none.log", EXPECTED)


# kept
def test_final_netlist_with_port_buffers_is_kept(tmp_path):
    added = block.check_kept(write(tmp_path, "s.v", SYNTHESISED), write(tmp_path, "f.v", FINAL), "top")
    assert added == {"BUF_X2": 1}


def test_output_port_buffer_is_kept(tmp_path):
    final = changed(FINAL, ".Y(co));", ".Y(net2));\n BUF_X2 output2 (.A(net2), .X(co));")
    added = block.check_kept(write(tmp_path, "s.v", SYNTHESISED), write(tmp_path, "f.v", final), "top")
    assert added == {"BUF_X2": 2}


@pytest.mark.parametrize("before, after, message", [
    ("FA_X1 \\add1/_3_ ", "FAP_X1 \\add1/_3_ ", "add1/_3_ is FAP_X1, synthesised as FA_X1"),
    (" FA_X1 \\add1/_3_  (.A(net1), .B(b), .CI(c), .S(\\s3[1] ), .CO(\\co3[1] ));\n", "", "add1/_3_ .FA_X1. is gone"),
    (" BUF_X2 input1", " INV_X1 input1", "input1 .INV_X1. was added"),
    (".CI(c), .S(\\s3[2] )", ".CI(net3), .S(\\s3[2] ));\n BUF_X2 inner1 (.A(\\co3[0] ), .X(net3)",
     "inner1 .BUF_X2. was added between two inner nets"),
])
def test_final_netlist_that_changed_fails(tmp_path, before, after, message):
    final = changed(FINAL, before, after)
    with pytest.raises(block.BlockError, match=message):
        block.check_kept(write(tmp_path, "s.v", SYNTHESISED), write(tmp_path, "f.v", final), "top")


# votes
def test_votes_on_three_copies_pass(tmp_path):
    votes = block.check_votes(write(tmp_path, "f.v", FINAL), "top", CELLS)
    assert sorted(votes) == ["vote0.vote", "vote1.vote"]
    assert votes["vote1.vote"] == ("MAJ3_X1", {"A": "\\co3[0]", "B": "\\co3[1]", "C": "\\co3[2]", "Y": "co"})


@pytest.mark.parametrize("pin, other", [("B", "A"), ("C", "B"), ("A", "C")])
def test_vote_with_two_inputs_on_one_net_fails(tmp_path, pin, other):
    index = "ABC".index
    final = changed(FINAL, f".{pin}(\\s3[{index(pin)}] )", f".{pin}(\\s3[{index(other)}] )")
    with pytest.raises(block.BlockError, match="two copies merged"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_vote_input_from_another_output_of_the_same_copy_fails(tmp_path):
    final = changed(FINAL, ".B(\\s3[1] )", ".B(\\co3[0] )")
    with pytest.raises(block.BlockError, match="inputs A and B of vote vote0.vote .MAJ3_X1. share add0/_3_"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_copies_merged_behind_a_buffer_fail(tmp_path):
    final = changed(FINAL, ".B(\\s3[1] )", ".B(net4)")
    final = changed(final, "endmodule", " BUF_X2 split1 (.A(\\s3[0] ), .X(net4));\nendmodule")
    with pytest.raises(block.BlockError, match="inputs A and B of vote vote0.vote .MAJ3_X1. share add0/_3_, two copies merged"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_copies_merged_under_another_name_fail(tmp_path):
    final = changed(FINAL, ".C(\\s3[2] )", ".C(\\alias1 )")
    final = changed(final, "endmodule", " assign \\alias1  = \\s3[1] ;\nendmodule")
    with pytest.raises(block.BlockError, match="inputs B and C of vote vote0.vote .MAJ3_X1. share add1/_3_"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


@pytest.mark.parametrize("net", ["net1", "a", "float1", "\\alias1 "])
def test_vote_input_with_no_cell_of_its_own_fails(tmp_path, net):
    final = changed(FINAL, ".C(\\s3[2] )", f".C({net})")
    final = changed(final, "endmodule", " assign \\alias1  = 1'b0;\nendmodule")
    with pytest.raises(block.BlockError, match="input C of vote vote0.vote .MAJ3_X1. has no cell of its own"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_vote_with_an_input_unconnected_fails(tmp_path):
    final = changed(FINAL, ".B(\\s3[1] ), ", "")
    with pytest.raises(block.BlockError, match="unconnected"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_netlist_without_votes_fails(tmp_path):
    final = FINAL.replace("MAJ3_X1 \\vote", "FA_X1 \\vote")
    with pytest.raises(block.BlockError, match="no vote"):
        block.check_votes(write(tmp_path, "f.v", final), "top", CELLS)


def test_netlist_that_is_not_flat_fails(tmp_path):
    with pytest.raises(block.BlockError, match="top is not flat; it holds bit1 add0"):
        block.check_votes(write(tmp_path, "s.v", SYNTHESISED), "top", CELLS)


# equivalence, proved by yosys with the cells' Liberty functions
def prove(tmp_path, final, votes=True):
    path = write(tmp_path, "f.v", final)
    found = block.check_votes(path, "top", CELLS) if votes else None
    block.check_equivalent(write(tmp_path, "r.v", RTL), path, "top", LIBERTY, tmp_path / "eq", found)


def test_equivalent_netlist_passes(tmp_path):
    prove(tmp_path, FINAL)
    prove(tmp_path, FINAL, votes=False)


@pytest.mark.parametrize("before, after", [
    ("MAJ3_X1 \\vote0.vote ", "MIN3_X1 \\vote0.vote "),
    (".HI(y)", ".LO(y)"),
    ("\\add0/_3_  (.A(net1), .B(b)", "\\add0/_3_  (.A(b), .B(b)"),
])
def test_changed_netlist_is_not_equivalent(tmp_path, before, after):
    with pytest.raises(block.BlockError, match="does not compute"):
        prove(tmp_path, changed(FINAL, before, after))



# both senses of a wrong constant: the gate high where the RTL is low, and low where it is high
@pytest.mark.parametrize("rtl, final", [("1'b0", ".HI(y)"), ("1'b1", ".LO(y)")])
def test_wrong_constant_in_either_sense_is_not_equivalent(tmp_path, rtl, final):
    text = changed(RTL, "assign y = 1'b1;", f"assign y = {rtl};") if rtl != "1'b1" else RTL
    path = write(tmp_path, "f.v", changed(FINAL, ".HI(y)", final) if final != ".HI(y)" else FINAL)
    with pytest.raises(block.BlockError, match="does not compute"):
        block.check_equivalent(write(tmp_path, "r.v", text), path, "top", LIBERTY, tmp_path / "eq")


# an output that is 1 wherever the RTL gives 1 and also where it gives 0 (the sum or the carry of two copies)
def test_output_high_where_the_rtl_is_low_is_not_equivalent(tmp_path):
    final = changed(FINAL, ".A(\\s3[0] ), .B(\\s3[1] ), .C(\\s3[2] ), .Y(s)", ".A(\\s3[0] ), .B(\\co3[1] ), .C(y), .Y(s)")
    with pytest.raises(block.BlockError, match="does not compute"):
        prove(tmp_path, final, votes=False)

# a fault in one copy: the outputs stay right, because the other two copies outvote it
@pytest.mark.parametrize("before, after", [
    ("\\add1/_3_  (.A(net1), .B(b), .CI(c), .S(\\s3[1] ), .CO(\\co3[1] ))",
     "\\add1/_3_  (.A(net1), .B(b), .CI(c), .S(\\co3[1] ), .CO(\\s3[1] ))"),
    ("\\add2/_3_  (.A(net1)", "\\add2/_3_  (.A(b)"),
    (".C(\\co3[2] )", ".C(y)"),
])
def test_fault_in_one_copy_is_caught_at_the_vote_inputs(tmp_path, before, after):
    final = changed(FINAL, before, after)
    prove(tmp_path, final, votes=False)
    with pytest.raises(block.BlockError, match="does not compute"):
        prove(tmp_path, final)


def test_vote_named_after_no_rtl_vote_fails(tmp_path):
    final = changed(FINAL, "\\vote1.vote ", "\\vote9.vote ")
    votes = block.check_votes(write(tmp_path, "v.v", final), "top", CELLS)
    with pytest.raises(block.BlockError, match="does not compute"):
        block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", final), "top", LIBERTY,
                               tmp_path / "eq", votes)


def test_vote_without_an_rtl_name_fails(tmp_path):
    final = changed(FINAL, "\\vote1.vote ", "vote1 ")
    votes = block.check_votes(write(tmp_path, "v.v", final), "top", CELLS)
    with pytest.raises(block.BlockError, match="vote1 .MAJ3_X1. is not named after an RTL vote"):
        block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", final), "top", LIBERTY,
                               tmp_path / "eq", votes)


def test_equivalence_without_a_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no file"):
        block.check_equivalent(tmp_path / "none.v", write(tmp_path, "f.v", FINAL), "top", LIBERTY, tmp_path / "eq")


def test_equivalence_without_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match="yosys is not on PATH"):
        block.check_equivalent(write(tmp_path, "r.v", RTL), write(tmp_path, "f.v", FINAL), "top", LIBERTY, tmp_path / "eq")
