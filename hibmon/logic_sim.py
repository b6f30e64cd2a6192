import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from hibmon.logic_cases import CaseError, read_cases

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/hibmon_ctrl_tb.sv", "rtl/hibmon_ctrl.sv")
FIGURES = ("failures", "unknown_outputs")


def run(command, log, env):
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        sys.exit(f"logic_sim: cannot run {command[0]}: {error.strerror}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        sys.exit(f"logic_sim: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Run the controller testbench in Icarus.")
    parser.add_argument("--dir", type=pathlib.Path, help="work folder, default $SIGNOFF_DIR")
    args = parser.parse_args()

    folder = args.dir or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        sys.exit("logic_sim: give --dir or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        read_cases()
    except CaseError as error:
        sys.exit(f"logic_sim: {error}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic_sim: {tool} not found")

    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR=str(scratch))
    image = folder / "logic_sim.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "hibmon_ctrl_tb", "-o", str(image), *SOURCES], folder / "iverilog.log", env)
    output = run(["vvp", "-n", str(image), f"+cases={ROOT / 'tests' / 'cases' / 'logic'}"], folder / "logic_sim.log", env)

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"logic_sim: the testbench printed {len(found)} lines '{name} = N', see {folder / 'logic_sim.log'}")
        figures[name] = int(found[0])

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
