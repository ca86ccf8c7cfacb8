import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


# DECODER FUNCTION
def tail_selects(code):
    return [int(code == tail) for tail in range(16)]


def dc_selects(code):
    return [int(code > unit) for unit in range(31)]


ARRAYS = [("TRIM", 4, "SEL", tail_selects), ("DCTRIM", 5, "DSEL", dc_selects)]  # code, width, selects, decode


def dependent_pairs():
    """Code bit to select pairs through which the select depends on the bit: two codes that
    differ in that bit alone give the select different values."""
    pairs = set()
    for code, width, selects, function in ARRAYS:
        for bit in range(width):
            for value in range(1 << width):
                if value >> bit & 1:
                    continue
                low, high = function(value), function(value | 1 << bit)
                pairs |= {(f"{code}[{bit}]", f"{selects}[{index}]") for index in range(len(low))
                          if low[index] != high[index]}
    return sorted(pairs)


PAIRS = dependent_pairs()
CHECKS = {(source, sink, kind) for source, sink in PAIRS for kind in ("max", "min")}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_drc(report_text, metrics_text):
    """Violations left by the detailed router: entries of 5_route_drc.rpt, which must equal the
    router's own count in 5_2_route.json (an empty report means none only when both agree)."""
    entries = len(re.findall(r"(?m)^\s*violation type:", report_text))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise ReportError("route metrics hold no detailedroute__route__drc_errors count")
    if count != entries:
        raise ReportError(f"the route DRC report lists {entries} violations, the router counted {count}")
    return count


def klayout_drc(lyrdb_text):
    """Items in KLayout's DRC report database (6_drc.lyrdb)."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout DRC report is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError("the KLayout DRC report is not a report database with rule categories")
    if len(root.find("categories")) == 0:
        raise ReportError("the KLayout DRC report has no rules: the deck did not run")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def antennas(sta_text):
    """Net and pin violations that check_antennas reports after the 'antenna' marker."""
    _, marker, tail = sta_text.partition("\nantenna\n")
    if not marker:
        raise ReportError("no antenna check in the timing log")
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", tail)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", tail)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("the antenna check's counts are missing or repeated")
    return int(nets[0]), int(pins[0])


def slacks(sta_text, corner):
    """Slack of every dependent code bit to select pair, max (setup) and min (hold), from
    flow/sta.tcl.

    Each pair of PAIRS must be timed with a finite slack at both delay types (design review
    R19). An untimed or missing pair, a pair outside PAIRS or a second corner's lines fail.
    A select that does not depend on a bit (DSEL[15] on DCTRIM[0]) need have no path."""
    lines = sta_text.splitlines()
    if f"corner {corner}" not in lines:
        raise ReportError(f"the timing log is not of the {corner} corner")
    if "done" not in lines:
        raise ReportError("the timing log stops before the end")
    untimed = [line for line in lines if line.startswith("untimed ")]
    if untimed:
        raise ReportError(f"{len(untimed)} code to select checks have no timed path, first '{untimed[0]}'")
    found = {}
    for line in lines:
        if not line.startswith("path "):
            continue
        match = re.fullmatch(r"path ((?:DC)?TRIM\[\d+\]) (D?SEL\[\d+\]) (max|min) (\S+)", line.strip())
        if not match:
            raise ReportError(f"garbled timing line '{line}'")
        key = match.group(1, 2, 3)
        try:
            slack = float(match.group(4))
        except ValueError:
            raise ReportError(f"slack is not a number in '{line}'") from None
        if not math.isfinite(slack):
            raise ReportError(f"slack is not finite in '{line}'")
        if key in found:
            raise ReportError(f"two slacks for {' '.join(key)}")
        found[key] = slack
    missing = CHECKS - set(found)
    extra = set(found) - CHECKS
    if missing or extra:
        first = min(missing or extra)
        raise ReportError(f"timed pairs differ from the dependent code to select pairs: {len(missing)} missing, "
                          f"{len(extra)} unexpected, first '{' '.join(first)}'")
    return found


def worst(found):
    setup = min(slack for (_, _, kind), slack in found.items() if kind == "max")
    hold = min(slack for (_, _, kind), slack in found.items() if kind == "min")
    return setup, hold
