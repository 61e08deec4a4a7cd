#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from routed_netlist import DESIGN, PLATFORM, VARIANT, NetlistError, read_spef_caps  # noqa: E402

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LIMIT_NS = 1000.0   # an unconstrained corner reports about 1e30


class FigureError(Exception):
    pass


def folders(work):
    return {kind: Path(work) / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results")}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg})") from error


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is missing or not a number")
    return float(value)


# SLACK
def read_corner_slack(path):
    """Worst slack in ns by (corner, check), as flow/corner_slack.tcl writes it."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: slack '{words[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FigureError(f"{path}:{number}: slack {words[2]} ns, so nothing is timed")
        if (words[0], words[1]) in slack:
            raise FigureError(f"{path}:{number}: {words[0]} {words[1]} given twice")
        slack[words[0], words[1]] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FigureError(f"{path}: no slack for {', '.join(missing)}")
    return slack


# ROUTING
def count_drc_markers(path):
    markers = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line[0].isspace() or markers == 0:
            raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'")
    return markers


# POWER
def read_leakage(path):
    """Leakage in W by corner, from the report_power tables of the final report."""
    leakage = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if match:
            corner = match.group(1)
            continue
        if corner and line.startswith("Total"):
            words = line.split()
            try:
                leakage[corner] = float(words[3])
            except (IndexError, ValueError):
                raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            corner = None
    missing = [corner for corner in CORNERS if corner not in leakage]
    if missing:
        raise FigureError(f"{path}: no power table for {', '.join(missing)}")
    return leakage


def figures(work):
    folder = folders(work)
    slack = read_corner_slack(folder["reports"] / "6_corner_slack.rpt")
    final = read_json(folder["logs"] / "6_report.json")
    final_path = folder["logs"] / "6_report.json"
    route_path = folder["logs"] / "5_2_route.json"
    route = read_json(route_path)

    result = {}
    for check in CHECKS:
        worst = min(slack[corner, check] for corner in CORNERS)
        flow_worst = metric(final, f"finish__timing__{check}__ws", final_path)
        # Both come from the same session, so any difference means a stale or foreign report.
        if abs(worst - flow_worst) > 0.001:
            raise FigureError(f"{check} slack {worst} ns at the corners, {flow_worst} ns in {final_path}")
        result[f"{check}_slack_ns"] = worst
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[corner, check]

    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    markers = count_drc_markers(folder["reports"] / "5_route_drc.rpt")
    if markers != violations:
        raise FigureError(f"{markers} markers in 5_route_drc.rpt, {violations:g} in {route_path}")
    result["route_violations"] = violations

    result["cells"] = metric(final, "finish__design__instance__count__stdcell", final_path)
    result["core_area_um2"] = metric(final, "finish__design__core__area", final_path)
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_path)
    try:
        result["wire_cap_ff"] = sum(read_spef_caps(folder["results"] / "6_final.spef").values())
    except NetlistError as error:
        raise FigureError(str(error)) from None
    leakage = read_leakage(folder["reports"] / "6_finish.rpt")
    for corner in CORNERS:
        result[f"leakage_{corner}_uw"] = leakage[corner] * 1e6
    return result


def main():
    parser = argparse.ArgumentParser(description="figures of the engine's flow run")
    parser.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args()
    try:
        result = figures(args.work)
    except FigureError as error:
        sys.exit(f"flow figures: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
