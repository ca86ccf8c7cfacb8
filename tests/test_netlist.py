import re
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


def nor_tree(name, inputs, port):
    """Four nor4 cells on sixteen nets and an and4 of their outputs, buffered onto the port."""
    cells = []
    for index in range(4):
        pins = ", ".join(f".{pin}({net})" for pin, net in zip("ABCD", inputs[4 * index:4 * index + 4]))
        cells.append(f" sky130_fd_sc_hd__nor4_1 \\{name}/_{index}_  ({pins}, .Y({name}{index}));")
    pins = ", ".join(f".{pin}({name}{index})" for index, pin in enumerate("ABCD"))
    cells.append(f" sky130_fd_sc_hd__and4_1 {name}_all ({pins}, .X({name}_out));")
    cells.append(f" sky130_fd_sc_hd__buf_2 {name}_output (.A({name}_out), .X({port}));")
    return cells


def decoder_verilog(none_from_trim=False, none_from_dctrim=False, order=None):
    """A decoder made of the cells above: input buffers, and4 terms on the buffered bits (the
    inversions and the fifth DC bit do not matter here), output buffers, and SEL[0] as a NOR
    tree of the other tail terms."""
    lines = ["// a routed netlist in the form OpenROAD writes",
             "module decoder (DCTRIM,\n    DSEL,\n    SEL,\n    TRIM);", " input [4:0] DCTRIM;", " output [30:0] DSEL;",
             " output [15:0] SEL;", " input [3:0] TRIM;", " wire \\none/_0_ ;"]
    cells = []
    for bit in range(4):
        cells.append(f" sky130_fd_sc_hd__buf_2 input{bit} (.A(TRIM[{bit}]),\n    .X(t{bit}));")
    for bit in range(5):
        cells.append(f" sky130_fd_sc_hd__buf_2 input{bit + 4} (.A(DCTRIM[{bit}]),\n    .X(d{bit}));")
    for code in range(1, 16):
        cells.append(f" sky130_fd_sc_hd__and4_1 term{code} (.A(t0), .B(t1), .C(t2), .D(t3), .X(s{code}));")
        cells.append(f" sky130_fd_sc_hd__buf_2 output{code} (.A(s{code}), .X(SEL[{code}]));")
    for unit in range(31):
        cells.append(f" sky130_fd_sc_hd__and4_1 dcterm{unit} (.A(d1), .B(d2), .C(d3), .D(d4), .X(c{unit}));")
        cells.append(f" sky130_fd_sc_hd__buf_2 dcoutput{unit} (.A(c{unit}), .X(DSEL[{unit}]));")

    none = [f"s{code}" for code in range(1, 16)] + ["s15"]
    if none_from_trim:
        none[:4] = ["t0", "t1", "t2", "t3"]
    if none_from_dctrim:
        none[12:] = ["c13", "c14", "c15", "c15"]
    cells += nor_tree("none", none, "SEL[0]")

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
    assert module.ports[:2] == ["DCTRIM[4]", "DCTRIM[3]"] and module.ports[-1] == "TRIM[0]"
    assert module.ports.index("DSEL[30]") == 5 and module.ports.index("SEL[15]") == 36
    assert module.directions["TRIM[2]"] == "input" and module.directions["SEL[0]"] == "output"
    assert module.directions["DCTRIM[4]"] == "input" and module.directions["DSEL[30]"] == "output"
    names = {instance.name: instance for instance in module.instances}
    assert names["none/_0_"].pins == {"A": "s1", "B": "s2", "C": "s3", "D": "s4", "Y": "none0"}
    assert names["dcterm30"].pins == {"A": "d1", "B": "d2", "C": "d3", "D": "d4", "X": "c30"}
    assert names["input3"].pins["A"] == "TRIM[3]"
    assert names["input8"].pins["A"] == "DCTRIM[4]"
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
def subckt_header(spice):
    lines = spice.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        words += line[2:].split()
    return words


def test_writes_kit_pin_order_supplies_and_ports_by_name():
    spice = write(parse_verilog(decoder_verilog()), parse_subckts(KIT), "6_final.v")
    lines = spice.splitlines()
    assert lines[0].startswith("* Generated by flow/write_spice.py from 6_final.v")
    assert subckt_header(spice) == [".subckt", "decoder", "VDD", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
                                    *(f"DCTRIM{bit}" for bit in range(5)), *(f"SEL{bit}" for bit in range(16)),
                                    *(f"DSEL{bit}" for bit in range(31))]
    # and4: A B C D VGND VNB VPB VPWR X
    assert instance_line(spice, "xterm5") == ["xterm5", "n_t0", "n_t1", "n_t2", "n_t3", "VSS", "VSS", "VDD", "VDD",
                                              "n_s5", "sky130_fd_sc_hd__and4_1"]
    # buf_2: A VGND VNB VPB VPWR X, the port by name
    assert instance_line(spice, "xoutput12") == ["xoutput12", "n_s12", "VSS", "VSS", "VDD", "VDD", "SEL12",
                                                 "sky130_fd_sc_hd__buf_2"]
    assert instance_line(spice, "xdcoutput27") == ["xdcoutput27", "n_c27", "VSS", "VSS", "VDD", "VDD", "DSEL27",
                                                   "sky130_fd_sc_hd__buf_2"]
    assert instance_line(spice, "xinput2")[1] == "TRIM2"
    assert instance_line(spice, "xinput8")[1] == "DCTRIM4"
    assert instance_line(spice, "xnone_output")[6] == "SEL0"
    assert instance_line(spice, "xnone__0_")[-2] == "n_none0"
    assert "FILLER" not in spice and "1 sky130_fd_sc_hd__fill_1" in spice
    assert instance_line(spice, "xDECAP_0_0") == ["xDECAP_0_0", "VSS", "VSS", "VDD", "VDD", "sky130_fd_sc_hd__decap_3"]
    assert lines[-1] == ".ends decoder"


@pytest.mark.parametrize("order", [lambda cells: cells, lambda cells: cells[::-1]])
def test_select_mapping_does_not_follow_position(order):
    # The instances in both orders: each SEL and DSEL pin still lands on its own node
    spice = write(parse_verilog(decoder_verilog(order=order)), parse_subckts(KIT), "x.v")
    assert subckt_header(spice)[13:] == [*(f"SEL{bit}" for bit in range(16)), *(f"DSEL{bit}" for bit in range(31))]
    for code in range(1, 16):
        assert instance_line(spice, f"xoutput{code}")[6] == f"SEL{code}"
    for unit in range(31):
        assert instance_line(spice, f"xdcoutput{unit}")[6] == f"DSEL{unit}"


def test_unknown_cell_fails():
    text = decoder_verilog().replace("sky130_fd_sc_hd__buf_2 output7", "sky130_fd_sc_hd__buf_16 output7")
    with pytest.raises(NetlistError, match="not in the kit"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


def test_unconnected_input_fails():
    text = decoder_verilog().replace(".D(d4), .X(c9)", ".X(c9)")
    with pytest.raises(NetlistError, match="pin D"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


@pytest.mark.parametrize("port", ["SEL[9]", "SEL[0]", "DSEL[9]", "DSEL[30]"])
def test_undriven_select_fails(port):
    text = decoder_verilog().replace(f".X({port})", ".X(dangling)")
    with pytest.raises(NetlistError, match=re.escape(port)):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


@pytest.mark.parametrize("old, new, message", [
    ("input [3:0] TRIM", "input [4:0] TRIM", "extra"),
    ("input [4:0] DCTRIM", "input [3:0] DCTRIM", r"missing \['DCTRIM\[4\]'\]"),
    ("output [30:0] DSEL", "output [15:0] DSEL", r"missing \['DSEL\[16\]'"),
    ("output [30:0] DSEL", "inout [30:0] DSEL", "wrong direction"),
])
def test_wrong_ports_fail(old, new, message):
    text = decoder_verilog().replace(old, new)
    with pytest.raises(NetlistError, match=message):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


def test_netlist_without_dc_ports_fails():
    # the first decoder's netlist, TRIM and SEL alone
    text = decoder_verilog().replace("module decoder (DCTRIM,\n    DSEL,\n", "module decoder (")
    with pytest.raises(NetlistError, match="missing"):
        write(parse_verilog(text), parse_subckts(KIT), "x.v")


# STRUCTURE OF THE NOR SELECT
def test_nor_select_reads_the_other_selects():
    assert none_select_problems(parse_verilog(decoder_verilog())) == []


def test_none_select_from_trim_is_found():
    problems = none_select_problems(parse_verilog(decoder_verilog(none_from_trim=True)))
    assert any(problem.startswith("SEL[0] reaches TRIM") for problem in problems)
    assert any("SEL[0] does not read SEL[1, 2, 3, 4]" in problem for problem in problems)


def test_none_select_from_the_dc_array_is_found():
    problems = none_select_problems(parse_verilog(decoder_verilog(none_from_dctrim=True)))
    assert any(problem.startswith("SEL[0] reaches DCTRIM") for problem in problems)
    assert any("SEL[0] does not read SEL[13, 14, 15]" in problem for problem in problems)


def test_missing_select_port_is_a_problem():
    text = decoder_verilog().replace(" output [15:0] SEL;", " output [15:9] SEL;")
    assert none_select_problems(parse_verilog(text)) == ["no port SEL[1]"]


def test_committed_netlist_is_generated():
    text = (ROOT / "circuits" / "decoder.sp").read_text()
    assert text.splitlines()[0].startswith("* Generated by flow/write_spice.py")
    assert subckt_header(text)[2:] == ["VDD", "VSS", *(f"TRIM{bit}" for bit in range(4)),
                                       *(f"DCTRIM{bit}" for bit in range(5)), *(f"SEL{bit}" for bit in range(16)),
                                       *(f"DSEL{bit}" for bit in range(31))]
