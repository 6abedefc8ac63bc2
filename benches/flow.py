#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "pigsac_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "pigsac_seq" / "base"
TIMING = WORK / "timing"
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# CORNERS
# Each corner is timed alone, with the extracted capacitance scaled to its extraction corner.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    sys.exit(f"flow.py: {message}")


def need(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    return path


def metric(report, key):
    values = json.loads(need(report).read_text())
    if key not in values:
        fail(f"no {key} in {report.name}")
    try:
        return float(values[key])
    except (TypeError, ValueError):
        fail(f"{key} in {report.name} is not a number: {values[key]!r}")


def scaled_spef(corner, scale):
    text = need(RESULTS / "6_final.spef").read_text()
    text, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {scale} PF", text, flags=re.M)
    if count != 1:
        fail("6_final.spef has no '*C_UNIT 1 PF' line to scale")
    path = TIMING / f"{corner}.spef"
    path.write_text(text)
    return path


def corner_slack(corner, library, scale):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = need(Path(pdk_root) / STDCELL_LIB / library)
    script = TIMING / f"{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(
        odb=need(RESULTS / "6_final.odb"), liberty=liberty,
        sdc=need(RESULTS / "6_final.sdc"), spef=scaled_spef(corner, scale)))

    log = TIMING / f"{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=TIMING, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, flags=re.M):
        fail(f"openroad failed on the {corner} corner, log in {log.relative_to(ROOT)}")

    # Only the dummy loads of the clock tree may lack parasitics.
    unannotated = re.search(r"Found (\d+) unannotated drivers", text)
    partial = re.search(r"Found (\d+) partially unannotated drivers", text)
    if not unannotated or not partial:
        fail(f"no annotation report in {log.relative_to(ROOT)}")
    if int(partial.group(1)) != 0:
        fail(f"{partial.group(1)} partially annotated nets at the {corner} corner")

    slacks = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        found = re.search(rf"^worst slack {delay} (-?[0-9.]+)$", text, flags=re.M)
        if not found:
            fail(f"no {delay} slack in {log.relative_to(ROOT)}")
        slacks[check] = float(found.group(1))
    return slacks


def main():
    # FLOW
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT)
    if result.returncode != 0:
        fail("the flow failed")

    # The derates must reach the routed design's constraints.
    constraints = need(RESULTS / "6_final.sdc").read_text()
    for derate in ("-early 0.9500", "-late 1.0500"):
        if f"set_timing_derate {derate}" not in constraints:
            fail(f"6_final.sdc lacks set_timing_derate {derate}")

    # CORNER TIMING
    TIMING.mkdir(parents=True, exist_ok=True)
    slacks = {corner: corner_slack(corner, *setting) for corner, setting in CORNERS.items()}

    # FLOW REPORTS
    violations = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    core_area = metric(LOGS / "6_report.json", "finish__design__core__area")
    cells = metric(LOGS / "6_report.json", "finish__design__instance__count__stdcell")

    # FIGURES
    for corner, values in slacks.items():
        for check, slack in values.items():
            print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"worst_slack_ns = {min(min(values.values()) for values in slacks.values()):.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"cells = {int(cells)}")


if __name__ == "__main__":
    main()
