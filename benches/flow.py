import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = Path("sky130hd") / "channel_logic" / "base"
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold"))
COUNTS = ("setup_violations", "hold_violations", "max_slew_violations", "max_cap_violations")
ROUTE_COUNTS = ("routing_violations", "antenna_nets")
NO_PATH = 1e20   # the timer's slack where nothing is timed


class FlowError(RuntimeError):
    pass


# SOURCES
def sources():
    """Every file that the flow reads from the project."""
    return sorted((ROOT / "rtl").glob("*.sv")) + [FLOW / name for name in ("config.mk", "constraint.sdc", "run.sh")]


def fingerprint():
    digest = hashlib.sha256()
    for setting in ("FLOW_HOME", "PDK_ROOT"):
        digest.update(f"{setting}={os.environ.get(setting, '')}\0".encode())
    for path in sources():
        digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def flow_setting(name, work):
    """A variable of the flow's configuration as the stock flow sees it."""
    run = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                          f"WORK_HOME={work}", f"print-{name}"], capture_output=True, text=True)
    values = [line[len(name) + 2:].strip() for line in run.stdout.splitlines() if line.startswith(f"{name}: ")]
    if run.returncode != 0 or len(values) != 1 or not values[0]:
        raise FlowError(f"the flow's {name} could not be read")
    return values[0]


# RUN
def work_folder():
    """The flow's folder in this signoff run, shared by the benches of the run, or build/flow outside one."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        return ROOT / "build" / "flow"
    for parent in Path(directory).resolve().parents:
        if parent.name == "spec":
            return parent.parent / "logic_flow"
    raise FlowError(f"no signoff run folder above {directory}")


def routed_design(work=None):
    """The flow's folder, after a run from the project's present sources, made now unless it already holds one.

    A run that failed is not run again for the same sources in the same folder, and the bench that waited for it
    fails too."""
    work = Path(work or work_folder())
    work.parent.mkdir(parents=True, exist_ok=True)
    stamp = fingerprint()
    marker = work.parent / f"{work.name}.sources"
    with open(work.parent / f"{work.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if marker.is_file() and marker.read_text().split() == [stamp, "routed"]:
            print(f"flow run from the same sources reused in {work}")
            return work
        if marker.is_file() and marker.read_text().split() == [stamp, "failed"]:
            raise FlowError(f"the flow failed on these sources: see {work / 'flow.log'}")
        marker.unlink(missing_ok=True)
        shutil.rmtree(work, ignore_errors=True)
        begin = time.time()
        run = subprocess.run(["sh", str(FLOW / "run.sh"), str(work)], cwd=ROOT)
        if fingerprint() != stamp:
            raise FlowError("the sources changed while the flow ran")
        marker.write_text(f"{stamp} {'routed' if run.returncode == 0 else 'failed'}\n")
        if run.returncode != 0:
            raise FlowError(f"the flow failed: see {work / 'flow.log'}")
        print(f"flow run in {(time.time() - begin) / 60:.1f} minutes in {work}")
    return work


# REPORTS
def read_report(path):
    """Slacks and counts from the timing report's 'name = value' lines; every one must be there once."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in SLACKS + COUNTS:
            continue
        name, text = match[1], match[2]
        if name in values:
            raise FlowError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise FlowError(f"{path}: {name} = {text}, no path was timed")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise FlowError(f"{path}: {name} = {text} is not a count")
        values[name] = value
    missing = [name for name in SLACKS + COUNTS if name not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return values


def route_counts(log):
    """Violations left by the detailed router and antenna violations, the last count of each in the route log."""
    log = Path(log)
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = log.read_text()
    routing = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    antennas = re.findall(r"ANT-0002\] Found (\d+) net violations\.?\s*$", text, re.M)
    if not routing or "Complete detail routing" not in text:
        raise FlowError(f"{log} holds no finished detailed routing")
    if not antennas:
        raise FlowError(f"{log} holds no antenna check")
    return {"routing_violations": int(routing[-1]), "antenna_nets": int(antennas[-1])}


def timing_report(work, directory):
    """Runs the report script on the routed design and reads its figures."""
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_REPORTS=str(directory),
                       FLOW_SDC=str(FLOW / "constraint.sdc"),
                       SLOW_LIB_FILES=flow_setting("SLOW_LIB_FILES", work),
                       FAST_LIB_FILES=flow_setting("FAST_LIB_FILES", work))
    output = directory / "report.log"
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                         cwd=directory, env=environment, capture_output=True, text=True)
    output.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"the timing report failed: see {output}")
    values = read_report(output)
    values.update(route_counts(work / "logs" / DESIGN / "5_2_route.log"))
    return values


def figures(values):
    """The bench's figures: each corner's slacks and each count, then the worst slacks and all violations."""
    counts = COUNTS + ROUTE_COUNTS
    printed = {name: values[name] for name in SLACKS + counts}
    printed["setup_slack_ns"] = min(values[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    printed["hold_slack_ns"] = min(values[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    printed["violations"] = sum(values[name] for name in counts)
    return printed


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_report")).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    try:
        printed = figures(timing_report(routed_design(), directory))
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.0f}")


if __name__ == "__main__":
    main()
