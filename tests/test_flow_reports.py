import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402
from reports import (PAIRS, ReportError, antennas, dc_selects, dependent_pairs, klayout_drc, read,  # noqa: E402
                     route_drc, slacks, worst)


def sta_log(corner="slow", skip=None, extra=(), setup=2.0, hold=5.0, worst=("TRIM[2]", "SEL[7]")):
    lines = ["OpenROAD 26Q2", "[INFO ORD-0030] Using 1 thread(s).", f"corner {corner}"]
    for source, sink in PAIRS:
        sink_index = int(sink.split("[")[1].rstrip("]"))
        for kind, base in (("max", setup), ("min", hold)):
            if (source, sink, kind) == skip:
                continue
            # the worst of each kind sits on one pair, TRIM[2] to SEL[7] unless told
            slack = base if (source, sink) == worst else base + 0.5 + 0.01 * sink_index
            lines.append(f"path {source} {sink} {kind} {slack:.4f}")
    lines += list(extra)
    lines += ["antenna", "[INFO ANT-0002] Found 1 net violations.", "[INFO ANT-0001] Found 2 pin violations.", "done"]
    return "\n".join(lines) + "\n"


# DEPENDENT PAIRS
def test_dependent_pairs_known_answer():
    pairs = set(dependent_pairs())
    # every TRIM bit reaches every one-hot select
    assert {(f"TRIM[{bit}]", f"SEL[{tail}]") for bit in range(4) for tail in range(16)} <= pairs
    # DSEL[j] is DCTRIM >= j + 1, which reads the bits from the lowest set bit of j + 1 upwards
    assert [source for source, sink in pairs if sink == "DSEL[15]"] == ["DCTRIM[4]"]
    assert sorted(source for source, sink in pairs if sink == "DSEL[7]") == ["DCTRIM[3]", "DCTRIM[4]"]
    assert sorted(source for source, sink in pairs if sink == "DSEL[0]") == [f"DCTRIM[{bit}]" for bit in range(5)]
    assert sorted(source for source, sink in pairs if sink == "DSEL[29]") == ["DCTRIM[1]", "DCTRIM[2]", "DCTRIM[3]",
                                                                              "DCTRIM[4]"]
    assert len(pairs) == 64 + 129


def test_dc_selects_are_the_thermometer():
    assert dc_selects(0) == [0] * 31
    assert dc_selects(16) == [1] * 16 + [0] * 15
    assert dc_selects(31) == [1] * 31


# SLACK
def test_slacks_known_answer():
    found = slacks(sta_log(setup=1.297, hold=6.34), "slow")
    assert len(found) == 2 * 193
    assert worst(found) == (1.297, 6.34)
    assert found[("DCTRIM[4]", "DSEL[15]", "max")] == pytest.approx(1.947)


def test_worst_pair_on_the_dc_array_is_read():
    found = slacks(sta_log(corner="fast", setup=1.5, hold=6.0, worst=("DCTRIM[0]", "DSEL[8]")), "fast")
    assert worst(found) == (1.5, 6.0)
    assert found[("DCTRIM[0]", "DSEL[8]", "min")] == 6.0


def test_negative_slack_is_read():
    assert worst(slacks(sta_log(corner="fast", setup=-0.25), "fast"))[0] == -0.25


def test_independent_pair_absent_passes():
    # DSEL[15] is DCTRIM[4] alone, so the log has no line from DCTRIM[0] to it
    text = sta_log()
    assert "DCTRIM[0] DSEL[15]" not in text
    found = slacks(text, "slow")
    assert ("DCTRIM[0]", "DSEL[15]", "max") not in found


@pytest.mark.parametrize("source, sink", [("TRIM[1]", "SEL[0]"), ("DCTRIM[4]", "DSEL[15]")])
def test_untimed_pair_fails(source, sink):
    text = sta_log(skip=(source, sink, "min"), extra=[f"untimed {source} {sink} min"])
    with pytest.raises(ReportError, match="no timed path"):
        slacks(text, "slow")


@pytest.mark.parametrize("source, sink, kind", [("TRIM[3]", "SEL[15]", "max"), ("DCTRIM[4]", "DSEL[15]", "max"),
                                                ("DCTRIM[0]", "DSEL[30]", "min")])
def test_dependent_pair_missing_fails(source, sink, kind):
    with pytest.raises(ReportError, match="1 missing"):
        slacks(sta_log(skip=(source, sink, kind)), "slow")


@pytest.mark.parametrize("line", ["path TRIM[0] DSEL[3] max 1.0", "path DCTRIM[0] SEL[3] min 5.0",
                                  "path TRIM[4] SEL[3] max 1.0", "path DCTRIM[0] DSEL[31] max 1.0",
                                  "path DCTRIM[0] DSEL[15] max 1.0"])
def test_pair_outside_the_dependent_set_fails(line):
    with pytest.raises(ReportError, match="1 unexpected"):
        slacks(sta_log(extra=[line]), "slow")


def test_other_corner_fails():
    with pytest.raises(ReportError, match="fast corner"):
        slacks(sta_log(corner="slow"), "fast")


def test_cut_log_fails():
    text = sta_log()
    with pytest.raises(ReportError, match="stops before the end"):
        slacks(text[: len(text) // 2], "slow")


@pytest.mark.parametrize("line", ["path TRIM[0] SEL[0] max INF", "path TRIM[0] SEL[0] max nan",
                                  "path TRIM[0] SEL[0] max", "path TRIM[0] SEL[0] setup 1.0",
                                  "path DC_TRIM[0] SEL[0] max 1.0", "path TRIM[0] SEL0 max 1.0"])
def test_garbled_slack_fails(line):
    text = sta_log(skip=("TRIM[0]", "SEL[0]", "max"), extra=[line])
    with pytest.raises(ReportError):
        slacks(text, "slow")


def test_repeated_pair_fails():
    with pytest.raises(ReportError, match="two slacks"):
        slacks(sta_log(extra=["path TRIM[0] SEL[0] max 9.0"]), "slow")


def test_empty_log_fails():
    with pytest.raises(ReportError):
        slacks("", "slow")


# ANTENNAS
def test_antennas_known_answer():
    assert antennas(sta_log()) == (1, 2)


def test_antennas_missing_fails():
    with pytest.raises(ReportError):
        antennas(sta_log().replace("[INFO ANT-0001] Found 2 pin violations.\n", ""))
    with pytest.raises(ReportError):
        antennas("corner slow\ndone\n")


# ROUTE DRC
ROUTE_REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.5, 2.2 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 3.0, 2.0 ) - ( 3.5, 2.2 ) on Layer met2
"""


def test_route_drc_known_answer():
    assert route_drc(ROUTE_REPORT, json.dumps({"detailedroute__route__drc_errors": 2})) == 2
    assert route_drc("", json.dumps({"detailedroute__route__drc_errors": 0})) == 0


def test_route_drc_disagreement_fails():
    with pytest.raises(ReportError, match="lists 0 violations"):
        route_drc("", json.dumps({"detailedroute__route__drc_errors": 3}))


@pytest.mark.parametrize("metrics", ["", "{not json", json.dumps({}), json.dumps({"detailedroute__route__drc_errors": "0"})])
def test_route_drc_bad_metrics_fail(metrics):
    with pytest.raises(ReportError):
        route_drc("", metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        read(tmp_path / "5_route_drc.rpt")


# KLAYOUT DRC
def lyrdb(items):
    body = "".join(f"<item><category>'m1.1'</category><cell>decoder</cell><values><value>box</value></values></item>"
                   for _ in range(items))
    return ("<?xml version='1.0' encoding='utf-8'?><report-database><categories><category><name>m1.1</name>"
            f"</category></categories><cells><cell><name>decoder</name></cell></cells><items>{body}</items>"
            "</report-database>")


def test_klayout_drc_known_answer():
    assert klayout_drc(lyrdb(0)) == 0
    assert klayout_drc(lyrdb(3)) == 3


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<other/>",
                                  "<report-database><categories/><items/></report-database>"])
def test_klayout_drc_garbled_fails(text):
    with pytest.raises(ReportError):
        klayout_drc(text)


# THE RUN'S STAMP
def test_stale_or_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "STAMP", tmp_path / "inputs.sha256")
    with pytest.raises(run.FlowError, match="no finished flow run"):
        run.check_current()
    (tmp_path / "inputs.sha256").write_text(run.fingerprint().replace("rtl/decoder.sv", "rtl/old.sv"))
    with pytest.raises(run.FlowError, match="older than"):
        run.check_current()
    (tmp_path / "inputs.sha256").write_text(run.fingerprint())
    run.check_current()


def test_corner_libraries_are_the_slow_and_fast_kit_files():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    libraries = run.corner_libraries()
    assert libraries["slow"].name.startswith("sky130_fd_sc_hd__ss_")
    assert libraries["fast"].name.startswith("sky130_fd_sc_hd__ff_")
