import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = pathlib.Path("sky130hd") / "hibmon_ctrl" / "base"
CORNERS = ("slow", "fast")
CORE_LINES = ("tm_short", "tm_cal", "tm_pol", "rstb")


class FlowError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError):
        raise FlowError(f"{path} has no metric {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def one_number(text, pattern, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines match {pattern!r}")
    return float(found[0])


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    path = reports / "6_corner_slack.rpt"
    text = read(path)
    slack = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        for corner in CORNERS:
            slack[check, corner] = one_number(text, rf"^{check} {corner} worst slack {side} (-?\d+\.\d+)$", path)
    setup = min(slack["setup", corner] for corner in CORNERS)
    hold = min(slack["hold", corner] for corner in CORNERS)

    # Cross-check against the final stage's own worst slack over both corners.
    metrics = logs / "6_report.json"
    for check, worst in (("setup", setup), ("hold", hold)):
        value = metric(metrics, f"finish__timing__{check}__ws")
        if abs(value - worst) > 0.001:
            raise FlowError(f"{check} slack {worst} in {path} differs from {value} in {metrics}")

    path = reports / "6_core_lines.rpt"
    text = read(path)
    lines = {}
    for corner in CORNERS:
        for side in ("min", "max"):
            found = re.findall(rf"^\w+ {corner} {side} after fall (-?\d+\.\d+)$", text, re.MULTILINE)
            if len(found) != len(CORE_LINES):
                raise FlowError(f"{path}: {len(found)} {corner} {side} lines, {len(CORE_LINES)} expected")
            lines[corner, side] = [float(value) for value in found]

    path = reports / "6_finish.rpt"
    text = read(path)
    setup_count = one_number(text, r"^setup violation count (\d+)$", path)
    hold_count = one_number(text, r"^hold violation count (\d+)$", path)

    route = logs / "5_2_route.json"
    drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    path = reports / "5_route_drc.rpt"
    listed = len(re.findall(r"^violation type:", read(path), re.MULTILINE))
    if listed != drc:
        raise FlowError(f"{path} lists {listed} violations, the route metrics say {drc}")
    read(reports / "drt_antennas.log")

    for corner in CORNERS:
        print(f"setup {corner} {slack['setup', corner]:.4f} ns, hold {corner} {slack['hold', corner]:.4f} ns",
              file=sys.stderr)
    for corner in CORNERS:
        print(f"core lines {corner}: {min(lines[corner, 'min']):.3f} to {max(lines[corner, 'max']):.3f} ns after the CLK fall",
              file=sys.stderr)
    print(f"drc {drc}, antenna {antenna}, setup violations {setup_count:.0f}, hold violations {hold_count:.0f}",
          file=sys.stderr)
    return setup, hold, int(drc + antenna + setup_count + hold_count)


def main():
    parser = argparse.ArgumentParser(description="Run the controller through the OpenROAD flow and read its final reports.")
    parser.add_argument("--dir", type=pathlib.Path, help="work folder, default $SIGNOFF_DIR")
    args = parser.parse_args()

    folder = args.dir or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        sys.exit("logic_flow: give --dir or set SIGNOFF_DIR")
    folder = folder.resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"logic_flow: {name} is not set")
    if shutil.which("make") is None:
        sys.exit("logic_flow: make not found")

    # A fresh work tree, so that no report of an earlier run is read.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    # Keeps the GUI's runtime files inside the work folder. TMPDIR stays as it
    # is, because Yosys's abc can hang under a long TMPDIR.
    runtime = folder / "runtime"
    runtime.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    env = dict(os.environ, XDG_RUNTIME_DIR=str(runtime), XDG_CACHE_HOME=str(runtime), XDG_CONFIG_HOME=str(runtime))

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    wall = time.monotonic() - start
    if result.returncode != 0:
        sys.stderr.write("".join(read(log).splitlines(keepends=True)[-30:]))
        sys.exit(f"logic_flow: the flow exited with {result.returncode}, see {log}")
    print(f"flow wall time {wall:.0f} s", file=sys.stderr)

    try:
        setup, hold, violations = figures(work)
    except FlowError as error:
        sys.exit(f"logic_flow: {error}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
