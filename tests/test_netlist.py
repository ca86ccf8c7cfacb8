import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from netlist import NetlistError, none_select_problems, parse_subckts, parse_verilog  # noqa: E402
from write_spice import write  # noqa: E402

KIT = """* a few cells with the kit's pin orders
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VGND a X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
.subckt sky130_fd_sc_hd__and4_1 A B C D VGND VNB VPB VPWR
+ X
X0 a A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nor4_1 A B C D VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
"""


def decoder_verilog(none_from_trim=False, order=None):
    """A decoder made of the cells above: input buffers, and4 terms on the buffered bits (the
    inversions do not matter here), output buffers, and SEL[0] as a NOR tree of the terms."""
    lines = ["// a routed netlist in the form OpenROAD writes",
             "module decoder (SEL,\n    TRIM);", " output [15:0] SEL;", " input [3:0] TRIM;", " wire \\none/_0_ ;"]
    cells = []
    for bit in range(4):
        cells.append(f" sky130_fd_sc_hd__buf_2 input{bit} (.A(TRIM[{bit}]),\n    .X(t{bit}));")
    for code in range(1, 16):
        cells.append(f" sky130_fd_sc_hd__and4_1 term{code} (.A(t0), .B(t1), .C(t2), .D(t3), .X(s{code}));")
        cells.append(f" sky130_fd_sc_hd__buf_2 output{code} (.A(s{code}), .X(SEL[{code}]));")
    groups = [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 12], [13, 14, 15, 15]]
    for index, group in enumerate(groups):
        inputs = ["t0", "t1", "t2", "t3"] if none_from_trim and index == 0 else [f"s{code}" for code in group]
        pins = ", ".join(f".{pin}({net})" for pin, net in zip("ABCD", inputs))
        cells.append(f" sky130_fd_sc_hd__nor4_1 \\none/_{index}_  ({pins}, .Y(n{index}));")
    cells.append(" sky130_fd_sc_hd__and4_1 all (.A(n0), .B(n1), .C(n2), .D(n3), .X(s0));")
    cells.append(" sky130_fd_sc_hd__buf_2 output0 (.A(s0), .X(SEL[0]));")
    cells.append(" sky130_fd_sc_hd__fill_1 FILLER_0_0 ();")
    cells.append(" sky130_fd_sc_hd__decap_3 DECAP_0_0 ();")
    if order:
        cells = order(cells)
    return "\n".join(lines + cells + ["endmodule", ""])


def instance_line(spice, name):
    text = spice.replace("\n+ ", " ")
    found = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(found) == 1, name
    return found[0].split()


# READING
def test_reads_ports_escaped_names_and_pins():
    module = parse_verilog(decoder_verilog())
    assert module.name == "decoder"
    assert module.ports[:2] == ["SEL[15]", "SEL[14]"] and module.ports[-1] == "TRIM[0]"
    assert module.directions["TRIM[2]"] == "input" and module.directions["SEL[0]"] == "output"
    names = {instance.name: instance for instance in module.instances}
    assert names["none/_0_"].pins == {"A": "s1", "B": "s2", "C": "s3", "D": "s4", "Y": "n0"}
    assert names["input3"].pins["A"] == "TRIM[3]"
    assert names["FILLER_0_0"].pins == {}


def test_open_pin_reads_as_none():
    module = parse_verilog("module decoder (A);\n input A;\n sky130_fd_sc_hd__conb_1 tie (.HI(A), .LO());\nendmodule\n")
    assert module.instances[0].pins == {"HI": "A", "LO": None}


@pytest.mark.parametrize("text, message", [
    ("module decoder (A);\n input A;\n assign A = B;\nendmodule\n", "assign"),
    ("module decoder (A);\n input A;\n sky130_fd_sc_hd__buf_2 b (.A(1'b0), .X(A));\nendmodule\n", "constant"),
    ("module decoder (A);\n input A;\nendmodule\nmodule other (B);\n input B;\nendmodule\n", "one flat module"),
    ("module decoder (A);\n input A;\n sky130_fd_sc_hd__buf_2 b (.A(A), .X(y)\nendmodule\n", "expected"),
    ("module decoder (A);\n sky130_fd_sc_hd__buf_2 b (.A(A), .X(y));\nendmodule\n", "no direction"),
    ("module decoder (A);\n input A;\n sky130_fd_sc_hd__buf_2 b (.A(A), .A(y));\nendmodule\n", "twice"),
    ("module decoder (A);\n input A;\n", "ends early"),
    ("module decoder (A); input A; @@ endmodule", "unexpected"),
])
def test_garbled_verilog_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_verilog(text)


def test_subckt_pins_and_devices():
    subckts = parse_subckts(KIT)
    assert subckts["sky130_fd_sc_hd__and4_1"] == {"pins": ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"],
                                                  "devices": 2}
    assert subckts["sky130_fd_sc_hd__fill_1"]["devices"] == 0


def test_subckt_without_ends_fails():
    with pytest.raises(NetlistError):
        parse_subckts(".subckt a A B\nX0 A B c d nfet\n")


# WRITING
def test_writes_kit_pin_order_supplies_and_ports_by_name():
    spice = write(parse_verilog(decoder_verilog()), parse_subckts(KIT), "6_final.v")
    lines = spice.splitlines()
    assert lines[0].startswith("* Generated by flow/write_spice.py from 6_final.v")
    header = " ".join(line.lstrip("+ ") for line in lines if line.startswith((".subckt", "+ SEL")))
    assert header.split()[:8] == [".subckt", "decoder", "VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
    assert header.split()[8:] == [f"SEL{bit}" for bit in range(16)]
    # and4: A B C D VGND VNB VPB VPWR X
    assert instance_line(spice, "xterm5") == ["xterm5", "n_t0", "n_t1", "n_t2", "n_t3", "VSS", "VSS", "VDD", "VDD",
                                              "n_s5", "sky130_fd_sc_hd__and4_1"]
    # buf_2: A VGND VNB VPB VPWR X, the port by name
    assert instance_line(spice, "xoutput12") == ["xoutput12", "n_s12", "VSS", "VSS", "VDD", "VDD", "SEL12",
                                                 "sky130_fd_sc_hd__buf_2"]
    assert instance_line(spice, "xinput2")[1] == "TRIM2"
    assert instance_line(spice, "xnone__0_")[-2] == "n_n0"
    assert "FILLER" not in spice and "1 sky130_fd_sc_hd__fill_1" in spice
    assert instance_line(spice, "xDECAP_0_0") == ["xDECAP_0_0", "VSS", "VSS", "VDD", "VDD", "sky130_fd_sc_hd__decap_3"]
    assert lines[-1] == ".ends decoder"


def test_select_mapping_does_not_follow_position():
    # The same netlist with its instances reversed: each SEL pin still lands on its own node
    spice = write(parse_verilog(decoder_verilog(order=lambda cells: cells[::-1])), parse_subckts(KIT), "x.v")
    for code in range(1, 16):
        assert instance_line(spice, f"xoutput{code}")[6] == f"SEL{code}"


def test_unknown_cell_fails():
    text = decoder_verilog().replace("sky130_fd_sc_hd__buf_2 output7", "sky130_fd_sc_hd__buf_16 output7")
    with pytest.raises(NetlistError, match="not in the kit"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


def test_unconnected_input_fails():
    text = decoder_verilog().replace(".D(t3), .X(s9)", ".X(s9)")
    with pytest.raises(NetlistError, match="pin D"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


def test_undriven_select_fails():
    text = decoder_verilog().replace(".X(SEL[9])", ".X(dangling)")
    with pytest.raises(NetlistError, match=r"SEL\[9\]"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


def test_wrong_ports_fail():
    text = decoder_verilog().replace("input [3:0] TRIM", "input [4:0] TRIM")
    with pytest.raises(NetlistError, match="extra"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


# STRUCTURE OF SEL0
def test_none_select_reads_the_other_selects():
    assert none_select_problems(parse_verilog(decoder_verilog())) == []


def test_none_select_from_trim_is_found():
    problems = none_select_problems(parse_verilog(decoder_verilog(none_from_trim=True)))
    assert any("TRIM" in problem for problem in problems)
    assert any("SEL[1, 2, 3, 4]" in problem for problem in problems)


def test_committed_netlist_is_generated():
    first = (ROOT / "circuits" / "decoder.sp").read_text().splitlines()[0]
    assert first.startswith("* Generated by flow/write_spice.py")
