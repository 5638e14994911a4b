#!/usr/bin/env python3
# ==========================================================================
# run_flow.py             Decimator through ORFS, with slack per corner
# ==========================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FLOW     = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN   = "decimator"
LIBRARY  = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS  = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES    = 2


class FlowError(Exception):
    pass


# ---- Report parsing ---------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def violation_count(log_text, drc_text):
    """The router's last count of violations, from the detailed-route log. The DRC
    report that the router writes must list exactly as many."""
    counts = list(re.finditer(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text))
    ends = list(re.finditer(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.\s*$", log_text))
    if not counts:
        raise FlowError("the detailed-route log holds no count of violations")
    if not ends or ends[-1].start() < counts[-1].start():
        raise FlowError("the detailed-route log does not reach the end of routing")
    count = int(counts[-1][1])
    listed = len(re.findall(r"(?m)^violation type: ", drc_text))
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations, the log counts {count}")
    return count


def worst_slack(report_text, path_type):
    """Worst slack, in ns, of the paths in one report_checks output. Each path must
    be of path_type (max for setup, min for hold) and end in one slack line."""
    if path_type not in ("max", "min"):
        raise FlowError(f"unknown path type {path_type}")
    if not re.search(r"(?m)^\s*time 1ns\s*$", report_text):
        raise FlowError("the timing report does not give its time unit as 1ns")
    blocks = re.split(r"(?m)^(?=Startpoint: )", report_text)[1:]
    if not blocks:
        raise FlowError(f"the timing report has no {path_type} path")
    slacks = []
    for block in blocks:
        kinds = re.findall(r"(?m)^Path Type: (\S+)\s*$", block)
        if kinds != [path_type]:
            raise FlowError(f"a path in the timing report is not of type {path_type}")
        lines = re.findall(r"(?m)^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block)
        if len(lines) != 1:
            raise FlowError("a path in the timing report has no single slack line")
        text, verdict = lines[0]
        try:
            slack = float(text)
        except ValueError:
            raise FlowError(f"unreadable slack {text!r}") from None
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise FlowError(f"slack {text} contradicts its verdict {verdict}")
        slacks.append(slack)
    return min(slacks)


# ---- Flow ---------------------------------------------------------------------

def check_libraries(config_text):
    """The corners timed here must be the ones that the flow repaired."""
    for corner, name in CORNERS.items():
        pattern = rf"(?m)^export {corner.upper()}_LIB_FILES\s*=\s*\S*/{re.escape(name)}\s*$"
        if not re.search(pattern, config_text):
            raise FlowError(f"config.mk does not give {name} as the {corner} corner")


def prepare(run, rtl):
    design = run / "design"
    work = run / "work"
    for folder in (design, work):
        if folder.exists():
            shutil.rmtree(folder)
    design.mkdir(parents=True)
    if not rtl.is_file():
        raise FlowError(f"{rtl} is missing")
    shutil.copy(rtl, design / "decimator.sv")
    for name in ("config.mk", "constraint.sdc"):
        shutil.copy(FLOW / name, design / name)
    return design, work


def run_flow(flow_home, design, work, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped (exit {done.returncode}); see {log}")


def corner_script(results, sdc, library):
    return "\n".join([
        f"read_liberty {library}",
        f"read_db {results / '6_final.odb'}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {sdc}",
        "set_propagated_clock [all_clocks]",
        "report_units",
        "puts \"---- setup\"",
        "report_checks -path_delay max -format full -digits 3",
        "puts \"---- hold\"",
        "report_checks -path_delay min -format full -digits 3",
        "",
    ])


def corner_slacks(run, results, sdc, corner, library):
    """Setup and hold slack at one corner, from one openroad session that loads only
    that corner's Liberty."""
    for needed in (results / "6_final.odb", results / "6_final.spef", sdc):
        read_report(needed)
    script = run / f"sta_{corner}.tcl"
    script.write_text(corner_script(results, sdc, library))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (run / f"sta_{corner}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR", output):
        raise FlowError(f"timing at the {corner} corner failed; see sta_{corner}.log")
    units, _, rest = output.partition("---- setup\n")
    setup, found, hold = rest.partition("---- hold\n")
    if not found:
        raise FlowError(f"sta_{corner}.log lacks its setup or hold section")
    return worst_slack(units + setup, "max"), worst_slack(units + hold, "min")


def main():
    parser = argparse.ArgumentParser(description="Decimator through ORFS on sky130hd")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "decimator.sv")
    arguments = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    check_libraries(read_report(FLOW / "config.mk"))
    design, work = prepare(run, arguments.rtl.resolve())

    run_flow(flow_home, design, work, run / "flow.log")
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    violations = violation_count(read_report(logs / "5_2_route.log"),
                                 read_report(reports / "5_route_drc.rpt"))
    print(f"violations = {violations}", flush=True)

    for corner, name in CORNERS.items():
        library = pdk_root / LIBRARY / name
        if not library.is_file():
            raise FlowError(f"{library} is missing")
        setup, hold = corner_slacks(run, results, design / "constraint.sdc", corner, library)
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
