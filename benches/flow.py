"""Stock OpenROAD flow on the logic, timed at the slow and fast corners with a 5 % derate."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM_LIB = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "puck_logic"

STA_SCRIPT = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
source {set_rc}
{parasitics}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
puts "corner {corner}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas
"""


def parse_slacks(text):
    """Setup and hold slack (ns) from one corner's report: 'worst slack max' and 'worst slack
    min' lines, or two unlabelled 'worst slack' lines in that order."""
    found = re.findall(r"^worst slack (?:(max|min) )?(\S+)\s*$", text, re.M)
    if len(found) != 2:
        raise ValueError(f"expected two 'worst slack' lines, found {len(found)}")
    labels = [label for label, _ in found]
    if labels == ["min", "max"]:
        found.reverse()
    elif labels not in (["max", "min"], ["", ""]):
        raise ValueError(f"expected a max and a min slack, found {labels}")
    try:
        setup, hold = (float(v) for _, v in found)
    except ValueError as err:
        raise ValueError(f"unreadable slack: {found}") from err
    if setup != setup or hold != hold:
        raise ValueError("slack is not a number")
    return setup, hold


def parse_route_violations(text):
    """DRC violations left by the detailed router: its last 'Number of violations' line."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise ValueError("no 'Number of violations' line in the routing log")
    return int(found[-1])


def parse_antenna(text):
    """Nets that break the antenna rule: 'Found N net violations' of check_antennas."""
    found = re.findall(r"Found (\d+) net violations", text)
    if len(found) != 1:
        raise ValueError("check_antennas printed no single net count")
    return int(found[0])


def parse_unrouted(text):
    """Nets the detailed router left open, from its 'unrouted' lines (none when absent)."""
    return sum(int(n) for n in re.findall(r"(\d+) unrouted nets?", text, re.I))


def worst(values):
    if not values:
        raise ValueError("no value")
    return min(values)


def run(cmd, cwd, log):
    print("running:", " ".join(cmd), flush=True)
    with open(log, "w") as f:
        return subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT).returncode


def openroad(script, work, name):
    path = os.path.join(work, f"{name}.tcl")
    with open(path, "w") as f:
        f.write(script)
    log = os.path.join(work, f"{name}.log")
    if run(["openroad", "-exit", "-no_init", path], work, log) != 0:
        sys.exit(f"openroad failed on {name}, see {log}")
    with open(log) as f:
        return f.read()


def main():
    work = os.path.join(ROOT, "build", "flow")
    if "--report-only" not in sys.argv[1:]:
        # Start from an empty work folder so that no stage of an earlier run is taken as done
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        cores = os.environ.get("NUM_CORES", str(min(4, os.cpu_count() or 1)))
        config = os.path.join(ROOT, "flow", "config.mk")
        make = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={config}",
                f"WORK_HOME={work}", f"NUM_CORES={cores}", f"FLOW_HOME={FLOW_HOME}"]
        if run(make, work, os.path.join(work, "make.log")) != 0:
            sys.exit(f"the flow failed, see {work}/make.log")

    results = os.path.join(work, "results", "ihp-sg13g2", DESIGN, "base")
    logs = os.path.join(work, "logs", "ihp-sg13g2", DESIGN, "base")
    odb = os.path.join(results, "6_final.odb")
    sdc = os.path.join(results, "6_final.sdc")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, sdc):
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing")

    with open(os.path.join(logs, "5_2_route.log")) as f:
        route_log = f.read()
    violations = parse_route_violations(route_log) + parse_unrouted(route_log)
    violations += parse_antenna(openroad(ANTENNA_SCRIPT.format(odb=odb), work, "antenna"))

    setup, hold = [], []
    for corner, lib in CORNERS.items():
        parasitics = f"read_spef {spef}" if os.path.isfile(spef) else "estimate_parasitics -placement"
        text = openroad(STA_SCRIPT.format(
            odb=odb, lib=os.path.join(PLATFORM_LIB, lib), sdc=sdc, corner=corner,
            set_rc=os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "setRC.tcl"),
            parasitics=parasitics), work, f"sta_{corner}")
        s, h = parse_slacks(text)
        print(f"{corner}: setup {s} ns, hold {h} ns", flush=True)
        setup.append(s)
        hold.append(h)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst(setup)}")
    print(f"hold_slack_ns = {worst(hold)}")


if __name__ == "__main__":
    main()
