import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def fail(message):
    print(f"sar_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not path.is_file():
        fail(f"missing report: {path}")
    return path.read_text()


def timing_figures(log):
    figures = {}
    for line in read_text(log).splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"unreadable figure in {log}: {line.strip()}")
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_clean", "drv_count"):
        if name not in figures:
            fail(f"no {name} in {log}")
    if figures["setup_clean"] != 1:
        fail(f"check_setup found unconstrained or unclocked paths ({log})")
    return figures


def metric(metrics, path, key):
    if key not in metrics:
        fail(f"no {key} in {path}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"unreadable {key} in {path}: {value}")
    return int(value)


def klayout_markers(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        fail(f"unreadable DRC database {path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        fail(f"no items in the DRC database {path}")
    return len(items.findall("item"))


def slow_power_uw(report):
    # The final report lists report_power for each corner after the line "finish report_power".
    text = read_text(report)
    start = text.find("finish report_power")
    if start < 0:
        fail(f"no power report in {report}")
    match = re.search(r"Corner: slow\n(?:.*\n)*?Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                      text[start:])
    if not match:
        fail(f"no total power at the slow corner in {report}")
    return float(match.group(4)) * 1e6


def main():
    work = Path(sys.argv[1])
    design = Path("sky130hd/calibration_sar/base")
    logs = work / "logs" / design
    reports = work / "reports" / design

    # TIMING, ONE CORNER A SESSION
    slow = timing_figures(work / "sta_slow.log")
    fast = timing_figures(work / "sta_fast.log")

    # LAYOUT
    route_json = logs / "5_2_route.json"
    route = json.loads(read_text(route_json))
    route_drc = metric(route, route_json, "detailedroute__route__drc_errors")
    antenna_nets = metric(route, route_json, "detailedroute__antenna__violating__nets")
    drc = klayout_markers(reports / "6_drc.lyrdb")

    power = slow_power_uw(reports / "6_finish.rpt")

    print(f"setup_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"slack_slow_ns = {min(slow['setup_slack_ns'], slow['hold_slack_ns']):.4f}")
    print(f"slack_fast_ns = {min(fast['setup_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"drv_slow = {int(slow['drv_count'])}")
    print(f"drv_fast = {int(fast['drv_count'])}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"klayout_drc = {drc}")
    print(f"violations = {route_drc + antenna_nets + drc}")
    print(f"power_uw = {power:.2f}")


if __name__ == "__main__":
    main()
