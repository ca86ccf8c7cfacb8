import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ARRAYS = {"TRIM": "SEL", "DCTRIM": "DSEL"}  # code -> its selects
PAIRS = {(f"{code}[{source}]", f"{selects}[{sink}]", kind) for code, selects in ARRAYS.items()
         for source in range(4) for sink in range(16) for kind in ("max", "min")}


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
    """Slack of every TRIM to SEL and DCTRIM to DSEL pair, max (setup) and min (hold), from
    flow/sta.tcl.

    Every one of the 2 x 4 x 16 x 2 pairs must be timed with a finite slack: an untimed pair,
    a missing one, a pair across the two arrays or a second corner's lines fail (design
    review R19)."""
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
    missing = PAIRS - set(found)
    extra = set(found) - PAIRS
    if missing or extra:
        raise ReportError(f"timed pairs differ from every code to select pair: {len(missing)} missing, "
                          f"{len(extra)} unexpected")
    return found


def worst(found):
    setup = min(slack for (_, _, kind), slack in found.items() if kind == "max")
    hold = min(slack for (_, _, kind), slack in found.items() if kind == "min")
    return setup, hold
