import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Lone capacitors: one Cs1 quarter unit and the first OTA's Miller capacitor
CAPACITORS = {"mim_unit": (11.03, 11.03), "mim_miller": (38.8, 38.8)}
FREQUENCY = 1e6

MAGIC_CELL = """\
load {name} -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap w {w} l {l} nx 1 ny 1 wmax {wmax} lmax {lmax}
select cell cap
set scale [cif scale out]
lassign [lmap value [select bbox] {{expr {{$value * $scale}}}}] x1 y1 x2 y2
select clear
set x [expr {{($x1 + $x2) / 2.0}}]
set y [expr {{($y1 + $y2) / 2.0}}]
box [expr {{$x - 0.2}}]um [expr {{$y - 0.2}}]um [expr {{$x + 0.2}}]um [expr {{$y + 0.2}}]um
paint metal4
label c0 c metal4
port make
box [expr {{$x1 + 0.3}}]um [expr {{$y - 0.2}}]um [expr {{$x1 + 0.7}}]um [expr {{$y + 0.2}}]um
paint metal3
label c1 c metal3
port make
select top cell
gds write {gds}
"""

CONFIG = """\
kind = "analog"
kit = "sky130"

[library]
cells = [{cells}]
schematic = "{folder}/{{cell}}.spice"
layout = "{folder}/{{cell}}.gds"

[spice]
init = ["set num_threads=1"]
"""


def run(command, log):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode:
        sys.exit(f"{' '.join(map(str, command))} failed, see {log}")
    return done.stdout


def draw(folder):
    script = "".join(
        MAGIC_CELL.format(name=name, w=w, l=l, wmax=max(30.0, w), lmax=max(30.0, l), gds=folder / f"{name}.gds")
        for name, (w, l) in CAPACITORS.items()) + "quit -noprompt\n"
    (folder / "mim.tcl").write_text(script)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", rc, folder / "mim.tcl"], folder / "magic.log")
    for name, (w, l) in CAPACITORS.items():
        (folder / f"{name}.spice").write_text(
            f"* lone MIM capacitor\n.subckt {name} c0 c1\n"
            f"XC c0 c1 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n.ends {name}\n")


def extract(folder):
    config = folder / "mim.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in CAPACITORS), folder=folder))
    run(["signoff", "extract", config, *CAPACITORS], folder / "extract.log")
    return {name: Path("build/extracted") / f"{name}.spice" for name in CAPACITORS}


# plate-to-plate capacitors that the extraction adds beside the device
def added_coupling(netlist):
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C") and {fields[1], fields[2]} == {"c0", "c1"}:
            value = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", fields[3])
            scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}[value.group(2).lower()[:1]]
            total += float(value.group(1)) * scale
    return total


# AC current from the top plate into the grounded bottom plate, so substrate capacitance is left out
def simulate(folder, netlists):
    lines = ["* lone MIM capacitors, kit model and extracted",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice tt"]
    for name, (w, l) in CAPACITORS.items():
        lines.append(f".include {netlists[name].resolve()}")
        lines.append(f"XC_{name} top_{name} model_{name} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")
        lines.append(f"Vmodel_{name} model_{name} 0 0")
        lines.append(f"X_{name} top_{name} extracted_{name} {name}")
        lines.append(f"Vextracted_{name} extracted_{name} 0 0")
        lines.append(f"Vtop_{name} top_{name} 0 dc 0 ac 1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name in CAPACITORS:
        for kind in ("model", "extracted"):
            lines.append(f"let c_{kind}_{name} = imag(i(v{kind}_{name})) / (2 * pi * {FREQUENCY})")
            lines.append(f"echo c_{kind}_{name} = $&c_{kind}_{name}")
    lines += [".endc", ".end"]
    deck = folder / "mim.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = run(["ngspice", "-b", deck], folder / "ngspice.log")
    values = {key: abs(float(value)) for key, value in re.findall(r"^(c_\w+) = (\S+)", output, re.M)}
    if len(values) != 2 * len(CAPACITORS):
        sys.exit(f"ngspice printed {len(values)} of {2 * len(CAPACITORS)} capacitances, see {folder / 'ngspice.log'}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default="build/mim", type=Path)
    folder = parser.parse_args().dir
    folder.mkdir(parents=True, exist_ok=True)
    draw(folder)
    netlists = extract(folder)
    values = simulate(folder, netlists)

    print(f"{'cell':<12}{'w x l um':>14}{'model fF':>11}{'extracted fF':>14}{'added fF':>10}{'added %':>9}"
          f"{'aF/um2':>8}{'netlist fF':>12}")
    for name, (w, l) in CAPACITORS.items():
        model = values[f"c_model_{name}"]
        extracted = values[f"c_extracted_{name}"]
        added = extracted - model
        print(f"{name:<12}{f'{w} x {l}':>14}{model * 1e15:>11.2f}{extracted * 1e15:>14.2f}{added * 1e15:>10.2f}"
              f"{100 * added / model:>9.2f}{added * 1e18 / (w * l):>8.1f}{added_coupling(netlists[name]) * 1e15:>12.2f}")


if __name__ == "__main__":
    main()
