import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

PARTS = ("dc", "settle", "noise", "comparator")
PART_KEYS = {
    "dc": ("int1_dc", "int2_dc", "int1_offset_v", "int2_offset_v", "cvg1_f"),
    "settle": ("int1_settle", "int2_settle", "int1_clock", "int2_clock"),
    "noise": ("ota1_noise",),
    "comparator": ("comparator_offset_v", "kickback_v"),
}
CURVES = {
    "int1_dc": ("vout", "vid", "leak"),
    "int2_dc": ("vout", "vid", "leak"),
    "int1_settle": ("step", "residual"),
    "int2_settle": ("step", "residual"),
    "int1_clock": ("drive", "before", "after", "dac", "previous", "chop"),
    "int2_clock": ("drive", "before", "after", "dac", "previous", "chop"),
    "ota1_noise": ("freq", "density"),
}
NOISE_FIGURES = ("white_nv", "closed_bw_p1_hz", "closed_bw_p2_hz", "inband_uv")

# CLOCK AND LOOP
PERIOD = 976.6e-9
T0 = 20e-9
OSR = 256
BAND_HZ = 2e3

# DC CURVES
DC_STEP = 10e-3
SWING = 0.68  # the first integrator's peak at -6 dBFS
DC_BEYOND = 0.1  # past each rail, where the output no longer follows

# SETTLING
HOLD = 2e-6  # a 0.5 us hold left 20 % of the residual of integrator 2 unsettled at ss_1v62_m40
SETTLE_SIZES = {
    "int1": (0.05, 0.15, 0.3, 0.45, 0.65),
    "int2": (0.05, 0.15, 0.3, 0.45, 0.6),
}
STEP_TOLERANCE = 0.03  # settled step against its table value, volts
DAC_LEVEL = 0.5  # VREFP - VCM

# COMPARATOR
KICK_SHIFT = 0.05

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOG_ERRORS = re.compile(r"error|failed|too small|aborted|cannot|can't|no such|transient op", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^Warning: .*stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"@([A-Z0-9_]+)@")


class BlockDataError(Exception):
    pass


class SimulationError(Exception):
    pass


# PARSING

def parse_figures(text):
    """Every `name = number` line of an ngspice log, the last one of each name winning."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            continue
    return figures


def log_errors(text):
    """Lines that void a run.

    The echoed title is the deck's own words. A failed stepping method is passed over when a later
    method completes, because ngspice then goes on from that operating point.
    """
    lines = text.splitlines()
    errors = []
    for index, line in enumerate(lines):
        if line.startswith("Circuit:") or not LOG_ERRORS.search(line):
            continue
        if STEPPING_FAILED.match(line) and any(STEPPING_DONE.search(later) for later in lines[index + 1:]):
            continue
        errors.append(line.strip())
    return errors


def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as columns by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number: {field!r}")
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: value not finite")
            column.append(value)
    return dict(zip(names, columns))


def column(table, name, path):
    if name not in table:
        raise SimulationError(f"{path}: no column {name}, has {sorted(table)}")
    return table[name]


# RUNNING

class Corner:
    def __init__(self, header, netlist, name, vdd, temp):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.name = name
        self.vdd = vdd
        self.temp = temp

    @classmethod
    def from_env(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"environment lacks {', '.join(missing)}")
        corner = cls(*(os.environ[name] for name in names[:3]), vdd=None, temp=None)
        try:
            corner.vdd = float(os.environ["SIGNOFF_VDD"])
            corner.temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise SimulationError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return corner


class Simulation:
    def __init__(self, name, template, values, tables=(), figures=()):
        self.name = name
        self.template = template
        self.values = values
        self.tables = tables
        self.figures = figures


class Outcome:
    def __init__(self, figures, tables, seconds):
        self.figures = figures
        self.tables = tables
        self.seconds = seconds


def fill(template, values):
    text = (DECKS / template).read_text()

    def replace(found):
        key = found.group(1)
        if key not in values:
            raise SimulationError(f"{template}: no value for @{key}@")
        return str(values[key])

    return MARKER.sub(replace, text)


def spice_env(workdir):
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        # Outside signoff, the same init as signoff's own runs keeps the results comparable.
        (workdir / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    return env


def simulate(simulation, workdir, env):
    deck = workdir / f"{simulation.name}.sp"
    for table in simulation.tables:
        (workdir / table).unlink(missing_ok=True)
    deck.write_text(fill(simulation.template, simulation.values))
    start = time.monotonic()
    with open(workdir / f"{simulation.name}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    return outcome(simulation, workdir, result.returncode, time.monotonic() - start)


def outcome(simulation, workdir, returncode, seconds):
    log = workdir / f"{simulation.name}.log"
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        raise SimulationError(f"{log}: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    if returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {returncode}")
    figures = parse_figures(text)
    missing = [name for name in simulation.figures if name not in figures]
    if missing:
        raise SimulationError(f"{log}: no figure {', '.join(missing)}")
    unfinished = [name for name in simulation.figures if not math.isfinite(figures[name])]
    if unfinished:
        raise SimulationError(f"{log}: {', '.join(unfinished)} not finite")
    tables = {name: read_table(workdir / name) for name in simulation.tables}
    return Outcome(figures, tables, seconds)


# SHARED SIMULATIONS
# The benches of one signoff run need the same block simulations at a corner (mod_dc at three inputs, and
# model_sndr). Each is simulated once, in a folder named by a hash of its deck and of the files it includes, and the
# other benches copy its deck, log and tables. The decks include copies of the corner's header and netlist.

def shared_corner(corner, shared, drop):
    """Copy the corner's netlist and header into shared, less comments and the bench's own parameters."""
    own = [re.compile(rf"\.param\s+{name}\s*=", re.IGNORECASE) for name in drop]
    header = [line for line in corner.header.read_text().splitlines()
              if not line.startswith("*") and not any(pattern.match(line) for pattern in own)]
    header = "\n".join(header) + "\n"
    netlist = "".join(line for line in corner.netlist.read_text().splitlines(keepends=True) if not line.startswith("*"))
    key = hashlib.sha256((header + "\0" + netlist).encode()).hexdigest()[:16]
    folder = Path(shared).resolve() / f"{corner.name}-{key}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "cells.spice").is_file():
            (folder / "header.spice").write_text(header)
            (folder / "cells.spice").write_text(netlist)
    return folder


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)", re.IGNORECASE | re.MULTILINE)


def deck_hash(deck, seen=()):
    """A hash of a deck and of every file it includes, however deep."""
    digest = hashlib.sha256(deck.encode())
    for name in INCLUDE.findall(deck):
        path = Path(name)
        if path.is_file() and path not in seen:
            digest.update(deck_hash(path.read_text(errors="replace"), seen + (path,)).encode())
    return digest.hexdigest()


def simulate_shared(simulation, workdir, env, folder):
    """Simulate once in folder/NAME-HASH, or wait for the bench that does; then copy its files into workdir."""
    deck = fill(simulation.template, simulation.values)
    home = folder / f"{simulation.name}-{deck_hash(deck)[:16]}"
    home.mkdir(exist_ok=True)
    with open(home / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = home / "done.json"
        if done.is_file():
            seconds, ran = json.loads(done.read_text())["seconds"], False
        else:
            seconds, ran = simulate(simulation, home, env).seconds, True
            done.write_text(json.dumps({"seconds": seconds}) + "\n")
    for name in (f"{simulation.name}.sp", f"{simulation.name}.log", *simulation.tables):
        shutil.copyfile(home / name, workdir / name)
    with open(workdir / "shared.txt", "a") as record:
        record.write(f"{simulation.name}: {'simulated in' if ran else 'copied from'} {home}\n")
    return outcome(simulation, workdir, 0, seconds if ran else 0.0)


def run_all(simulations, workdir, jobs, shared=None):
    env = spice_env(workdir)
    if shared is None:
        job = lambda sim: simulate(sim, workdir, env)
    else:
        job = lambda sim: simulate_shared(sim, workdir, env, shared)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {sim.name: pool.submit(job, sim) for sim in simulations}
        failures, outcomes = [], {}
        for name, future in futures.items():
            try:
                outcomes[name] = future.result()
            except SimulationError as error:
                failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    return outcomes


# DC CURVES

def dc_simulations(corner, common, integrators):
    span = corner.vdd / 2 + DC_BEYOND
    simulations = [
        Simulation(f"{block}_dc", f"{block}_dc.sp", dict(common, SPAN=f"{span:.3f}", STEP=DC_STEP),
                   tables=(f"{block}_dc_low.txt", f"{block}_dc_high.txt"))
        for block in integrators
    ]
    if "int1" in integrators:
        simulations.append(Simulation("int1_cvg", "int1_cvg.sp", dict(common),
                                      figures=("cvg_ff", "cvg_low_ff", "cvg_high_ff")))
    return simulations


def sweep_half(table, path, direction):
    """Points in sweep order from VCM outward, kept while vout moves on in its direction."""
    out = column(table, "v(out)", path)
    inn = column(table, "v(inn)", path)
    vcm = column(table, "v(vcm)", path)
    leak = column(table, "i(vshift)", path)
    kept, dropped, last = [], 0, None
    for o, n, c, i in zip(out, inn, vcm, leak):
        vout, vid = o - c, c - n
        if last is not None and (vout - last) * direction <= 0:
            dropped += 1
            continue
        kept.append((vout, vid, i))
        last = vout
    return kept, dropped


def transfer_curve(low, high, name="curve"):
    """Merge the falling and rising halves into one curve with vout strictly increasing.

    Where the output folds back or stands still, the points after the fold are dropped, so
    the curve is the monotonic envelope in sweep order. leak is the current into vg.
    """
    falling, dropped_low = sweep_half(low, f"{name} low half", -1)
    rising, dropped_high = sweep_half(high, f"{name} high half", +1)
    if not falling or not rising:
        raise SimulationError(f"{name}: empty sweep")
    points = sorted(falling[1:] + rising)
    for (a, _, _), (b, _, _) in zip(points, points[1:]):
        if b <= a:
            raise SimulationError(f"{name}: the halves overlap at vout = {a:.6g} V")
    return {"vout": [p[0] for p in points], "vid": [p[1] for p in points],
            "leak": [p[2] for p in points]}, dropped_low + dropped_high


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            weight = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + weight * (ys[k] - ys[k - 1])
    raise SimulationError(f"{x} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")


def worst_leak(curve, reach):
    """Largest leakage into vg, in magnitude, with the output within VCM +/- reach."""
    xs, ys = curve["vout"], curve["leak"]
    if not (xs[0] <= -reach and reach <= xs[-1]):
        raise SimulationError(f"the curve does not reach +/- {reach} V")
    inside = [abs(y) for x, y in zip(xs, ys) if -reach <= x <= reach]
    inside += [abs(interpolate(xs, ys, x)) for x in (-reach, reach)]
    return max(inside)


def dc_result(outcomes, integrators):
    result, figures = {}, {}
    for block in integrators:
        tables = outcomes[f"{block}_dc"].tables
        curve, dropped = transfer_curve(tables[f"{block}_dc_low.txt"], tables[f"{block}_dc_high.txt"], f"{block}_dc")
        offset = interpolate(curve["vout"], curve["vid"], 0.0)
        result[f"{block}_dc"] = curve
        result[f"{block}_offset_v"] = offset
        figures[f"{block}_offset_mv"] = 1e3 * offset
        figures[f"{block}_vout_min_v"] = curve["vout"][0]
        figures[f"{block}_vout_max_v"] = curve["vout"][-1]
        figures[f"{block}_points"] = len(curve["vout"])
        figures[f"{block}_dropped"] = dropped
        figures[f"{block}_leak_pa"] = 1e12 * worst_leak(curve, SWING)
        for level in (-SWING, SWING):
            tag = "high" if level > 0 else "low"
            if curve["vout"][0] <= level <= curve["vout"][-1]:
                figures[f"{block}_vid_{tag}_mv"] = 1e3 * interpolate(curve["vout"], curve["vid"], level)
    if "int1" not in integrators:
        return result, figures
    cvg = outcomes["int1_cvg"].figures
    if not 0 < cvg["cvg_ff"] < 1e4:
        raise SimulationError(f"int1_cvg: {cvg['cvg_ff']} fF is no capacitance")
    result["cvg1_f"] = 1e-15 * cvg["cvg_ff"]
    figures["cvg1_ff"] = cvg["cvg_ff"]
    return result, figures


# SETTLING

def step_table(sizes):
    """Output steps in clock order: +a, -a for every other size and -a, +a for the rest, so
    the output visits both sides of VCM and returns to it after every pair."""
    steps = []
    for index, size in enumerate(sizes):
        pair = (size, -size) if index % 2 == 0 else (-size, size)
        steps.extend(pair)
    return steps


def settle_values(steps, common, with_bitb):
    """Fill the clock, reset, step table and read times of a settling deck.

    Clock 0 is in reset, clock 1 integrates zero with the forced bit, and clock k + 2 makes steps[k].
    A rising step takes VREFN (bit low) with vin = vcm - 0.5 + 2 a, a falling one VREFP with
    vin = vcm + 0.5 - 2 |a|, since the output moves by Cs/Ci = 0.5 of the bottom-plate step.
    """
    cycle = PERIOD + HOLD
    clocks = len(steps) + 2
    vin = [f"0 {{vdd/2-0.5}}"]
    bit = ["0 0"]
    bitb = ["0 {vdd}"]
    level_in, level_bit = "{vdd/2-0.5}", 0
    for k, step in enumerate(steps, start=2):
        start = T0 + k * cycle
        high = step < 0
        new_in = f"{{vdd/2{0.5 + 2 * step:+.4f}}}" if high else f"{{vdd/2{-0.5 + 2 * step:+.4f}}}"
        vin.append(f"{start + 20e-9:.7e} {level_in} {start + 21e-9:.7e} {new_in}")
        level_in = new_in
        if high != level_bit:
            old, new = ("0", "{vdd}") if high else ("{vdd}", "0")
            bit.append(f"{start + 200e-9:.7e} {old} {start + 201e-9:.7e} {new}")
            bitb.append(f"{start + 200e-9:.7e} {new} {start + 201e-9:.7e} {old}")
            level_bit = high

    marks, level = [f"{settle_times(1)['settled']:.7e} 0"], 1e-3
    for k in range(2, clocks):
        for when in settle_times(k).values():
            marks.append(f"{when:.7e} {level:g}")
            level = 1e-3 - level

    release = T0 + cycle + PERIOD / 2 + 2e-9
    values = dict(common,
                  HOLD_NS=f"{HOLD * 1e9:.0f}", T0=f"{T0:.7e}", HIGH=f"{PERIOD / 2 - 1e-9:.7e}",
                  CYCLE=f"{cycle:.7e}", RELEASE=f"{release:.7e}", RELEASE_END=f"{release + 1e-9:.7e}",
                  VIN_PWL="\n+ ".join(vin), BIT_PWL="\n+ ".join(bit), TSTOP=f"{T0 + clocks * cycle:.7e}",
                  MARK_PWL="\n+ ".join(marks))
    if with_bitb:
        values["BITB_PWL"] = "\n+ ".join(bitb)
    return values


def settle_times(k):
    cycle = PERIOD + HOLD
    settled = T0 + (k + 1) * cycle - 3e-9
    return {
        "start": T0 + k * cycle + PERIOD / 2 - 3e-9,
        "normal": T0 + k * cycle + PERIOD - 3e-9,
        "late": settled - HOLD / 2,
        "settled": settled,
    }


def settle_simulations(corner, common, integrators):
    simulations = []
    for block in integrators:
        steps = step_table(SETTLE_SIZES[block])
        values = settle_values(steps, dict(common, TABLE=f"{block}_settle.txt"), with_bitb=(block == "int2"))
        simulations.append(Simulation(f"{block}_settle", f"{block}_settle.sp", values,
                                      tables=(f"{block}_settle.txt",)))
    return simulations


def sample(time, values, when):
    """Linear interpolation; the decks force a time point on every instant read."""
    lo, hi = 0, len(time) - 1
    if not time[lo] <= when <= time[hi]:
        raise SimulationError(f"{when:.4e} s lies outside the run")
    while hi - lo > 1:
        middle = (lo + hi) // 2
        if time[middle] <= when:
            lo = middle
        else:
            hi = middle
    if time[hi] == time[lo]:
        return values[lo]
    weight = (when - time[lo]) / (time[hi] - time[lo])
    return values[lo] + weight * (values[hi] - values[lo])


def settle_curve(table, steps, name):
    """(ideal step, residual) for every measured clock, sorted by step, and each whole clock's transfer.

    The ideal step is the settled output of the held p2, taken back to the normal end of p2 along
    the drift of the hold's second half (junction leakage at 85 C), less the output before p2, so
    the capacitor ratio and the OTA's finite gain stay out of the residual. The residual is
    (ideal - actual) / ideal at the normal end, positive for a transfer that falls short.

    The whole clock runs from the settled output of the clock before (before) to the settled output
    of this one at the normal end of its p2 (after), one period later, with drive = vin - vdac, the
    clock's DAC level (dac) and the one before it (previous). It holds what the residual leaves out:
    the capacitor ratio as drawn and the charge injected in p1, which follows the DAC level that the
    bottom plates held as the p2 before it ended.
    """
    time = column(table, "time", name)
    out = column(table, "v(out)", name)
    vcm = column(table, "v(vcm)", name)
    if any(b <= a for a, b in zip(time, time[1:])):
        raise SimulationError(f"{name}: time does not increase")
    points = []
    clock = {"drive": [], "before": [], "after": [], "dac": [], "previous": [], "chop": []}
    previous = -DAC_LEVEL  # clock 1 has the forced bit
    for k, expected in enumerate(steps, start=2):
        times = settle_times(k)
        value = {label: sample(time, out, when) for label, when in times.items()}
        drift = (value["settled"] - value["late"]) / (times["settled"] - times["late"])
        settled = value["settled"] - drift * (times["settled"] - times["normal"])
        ideal = settled - value["start"]
        if abs(ideal - expected) > STEP_TOLERANCE:
            raise SimulationError(f"{name}: clock {k} stepped {ideal:+.4f} V against {expected:+.4f} V")
        points.append((ideal, (settled - value["normal"]) / ideal))
        dac = DAC_LEVEL if expected < 0 else -DAC_LEVEL
        clock["drive"].append(2 * expected)
        clock["dac"].append(dac)
        clock["previous"].append(previous)
        clock["chop"].append(1.0 if k % 2 == 0 else -1.0)
        previous = dac
        before = settle_times(k - 1)["settled"]
        clock["before"].append(sample(time, out, before) - sample(time, vcm, before))
        clock["after"].append(settled - sample(time, vcm, times["normal"]))
    points.sort()
    return {"step": [p[0] for p in points], "residual": [p[1] for p in points]}, clock


def settle_result(outcomes, integrators):
    result, figures = {}, {}
    for block in integrators:
        steps = step_table(SETTLE_SIZES[block])
        curve, clock = settle_curve(outcomes[f"{block}_settle"].tables[f"{block}_settle.txt"], steps,
                                    f"{block}_settle")
        result[f"{block}_settle"] = curve
        result[f"{block}_clock"] = clock
        residual = curve["residual"]
        figures[f"{block}_residual_max_ppm"] = 1e6 * max(abs(r) for r in residual)
        figures[f"{block}_residual_spread_ppm"] = 1e6 * (max(residual) - min(residual))
    return result, figures


# NOISE

def folded_noise_uv(white_nv, closed_bw_hz):
    """White density folded into the band by one sample a clock, in uV rms."""
    return 1e6 * math.sqrt(math.pi / 2 * closed_bw_hz * (white_nv * 1e-9) ** 2 / OSR)


def density_at(freq, density, when):
    """Log-log interpolation of the density."""
    for k in range(1, len(freq)):
        if freq[k - 1] <= when <= freq[k]:
            slope = math.log(density[k] / density[k - 1]) / math.log(freq[k] / freq[k - 1])
            return density[k - 1] * (when / freq[k - 1]) ** slope
    raise SimulationError(f"{when} Hz lies outside the noise sweep, {freq[0]} to {freq[-1]} Hz")


def inband_noise_uv(freq, density, top=BAND_HZ, bottom=None):
    """Density integrated from bottom (default the first frequency) to top, in uV rms.

    The power is summed in trapezoids between the swept points.
    """
    bottom = freq[0] if bottom is None else bottom
    points = [(bottom, density_at(freq, density, bottom))]
    points += [(f, d) for f, d in zip(freq, density) if bottom < f < top]
    points.append((top, density_at(freq, density, top)))
    power = 0.0
    for (fa, da), (fb, db) in zip(points, points[1:]):
        power += (fb - fa) * (da * da + db * db) / 2
    return 1e6 * math.sqrt(power)


def noise_simulations(corner, common, integrators):
    return [Simulation("ota1_noise", "ota1_noise.sp", dict(common), tables=("ota1_noise.txt",),
                       figures=("closed_p1_mid_db", "closed_p2_mid_db", "closed_bw_p1_hz", "closed_bw_p2_hz",
                                "white_nv"))]


def noise_result(outcomes, integrators):
    outcome = outcomes["ota1_noise"]
    table = outcome.tables["ota1_noise.txt"]
    freq = column(table, "frequency", "ota1_noise.txt")
    density = column(table, "inoise_spectrum", "ota1_noise.txt")
    if len(freq) < 10 * math.log10(freq[-1] / freq[0]):
        raise SimulationError("ota1_noise: fewer than 10 points a decade")
    if any(d <= 0 for d in density) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise SimulationError("ota1_noise: density not positive or frequency not increasing")
    if freq[0] > 1.0 or freq[-1] < BAND_HZ:
        raise SimulationError(f"ota1_noise: the sweep {freq[0]} to {freq[-1]} Hz does not cover 1 Hz to the band edge")
    white = outcome.figures["white_nv"]
    if not 0 < white < 1e4:
        raise SimulationError(f"ota1_noise: white density {white} nV/rtHz")
    noise = {"freq": freq, "density": density, "white_nv": white}
    figures = {}
    for phase in ("p1", "p2"):
        bandwidth = outcome.figures[f"closed_bw_{phase}_hz"]
        if outcome.figures[f"closed_{phase}_mid_db"] < -100 or bandwidth <= 0:
            raise SimulationError(f"ota1_noise: the {phase} closed-loop bandwidth was not measured")
        noise[f"closed_bw_{phase}_hz"] = bandwidth
        figures[f"folded_{phase}_uv"] = folded_noise_uv(white, bandwidth)
    noise["inband_uv"] = inband_noise_uv(freq, density, bottom=1.0)
    figures.update({name: noise[name] for name in NOISE_FIGURES})
    figures["inband_from_15hz_uv"] = inband_noise_uv(freq, density, bottom=15.6)
    return {"ota1_noise": noise}, figures


# COMPARATOR

def comparator_simulations(corner, common, integrators):
    vdd = f"{corner.vdd:.4f}"
    return [
        Simulation("comparator_offset", "comparator_offset.sp", dict(common),
                   figures=("bracketed", "offset_low", "offset_high")),
        Simulation("comparator_kick_one", "comparator_kick.sp", dict(common, SHIFT=KICK_SHIFT, LQ=0, LQB=vdd),
                   figures=("v2_before", "v2_end", "v2_low", "v2_high", "q_end", "vdd_now")),
        Simulation("comparator_kick_zero", "comparator_kick.sp", dict(common, SHIFT=-KICK_SHIFT, LQ=vdd, LQB=0),
                   figures=("v2_before", "v2_end", "v2_low", "v2_high", "q_end", "vdd_now")),
    ]


def comparator_result(outcomes, integrators):
    search = outcomes["comparator_offset"].figures
    if search["bracketed"] != 1:
        raise SimulationError("comparator_offset: the threshold is not inside +/- 50 mV")
    if not 0 < search["offset_high"] - search["offset_low"] < 1e-5:
        raise SimulationError("comparator_offset: the bisection did not close")
    offset = (search["offset_low"] + search["offset_high"]) / 2

    left = {}
    for decision, name in ((1, "comparator_kick_one"), (0, "comparator_kick_zero")):
        figures = outcomes[name].figures
        if any(abs(figures[key]) > 10 for key in ("v2_before", "v2_end", "q_end")):
            raise SimulationError(f"{name}: not measured")
        if (figures["q_end"] > figures["vdd_now"] / 2) != bool(decision):
            raise SimulationError(f"{name}: the comparator did not decide {decision}")
        left[decision] = figures["v2_end"] - figures["v2_before"]
    kickback = (left[1] - left[0]) / 2
    figures = {
        "comparator_offset_mv": 1e3 * offset,
        "kickback_uv": 1e6 * kickback,
        "kickback_common_uv": 1e6 * (left[1] + left[0]) / 2,
        "kickback_peak_mv": 1e3 * max(
            max(abs(outcomes[n].figures["v2_low"] - outcomes[n].figures["v2_before"]),
                abs(outcomes[n].figures["v2_high"] - outcomes[n].figures["v2_before"]))
            for n in ("comparator_kick_one", "comparator_kick_zero")),
    }
    return {"comparator_offset_v": offset, "kickback_v": kickback}, figures


BUILDERS = {
    "dc": (dc_simulations, dc_result),
    "settle": (settle_simulations, settle_result),
    "noise": (noise_simulations, noise_result),
    "comparator": (comparator_simulations, comparator_result),
}


# ENTRY POINTS

def parse_parts(parts):
    if isinstance(parts, str):
        parts = [part.strip() for part in parts.split(",") if part.strip()]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise SimulationError(f"parts must be among {', '.join(PARTS)}, got {', '.join(parts) or 'none'}")
    return [part for part in PARTS if part in parts]


def run(parts, workdir, jobs=2, figures=None, integrators=("int1", "int2"), shared=None, drop=()):
    """Simulate the parts at the corner that the environment names and return the JSON's dict.

    integrators narrows the dc and settle parts to some of the two, for benches of one integrator.
    shared names a folder where the benches of one run share their simulations; drop lists the bench's own
    parameters, which the header sets and no block deck reads.
    """
    parts = parse_parts(parts)
    corner = Corner.from_env()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "shared.txt").unlink(missing_ok=True)
    common = {"HEADER": corner.header.resolve(), "NETLIST": corner.netlist.resolve(), "ROOT": ROOT}
    if shared is not None:
        shared = shared_corner(corner, shared, drop)
        common.update(HEADER=shared / "header.spice", NETLIST=shared / "cells.spice")

    planned = {part: BUILDERS[part][0](corner, common, integrators) for part in parts}
    # The longest runs go first, so that the pool ends at about the same time on every worker.
    order = [part for part in ("settle", "dc", "comparator", "noise") if part in parts]
    outcomes = run_all([sim for part in order for sim in planned[part]], workdir, max(1, jobs), shared)

    data = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "vcm": corner.vdd / 2}
    for part in parts:
        result, part_figures = BUILDERS[part][1](outcomes, integrators)
        data.update(result)
        if figures is not None:
            figures.update(part_figures)
            figures[f"{part}_seconds"] = sum(outcomes[sim.name].seconds for sim in planned[part])
    return data


def write(data, path):
    text = json.dumps(data, indent=1, allow_nan=False)
    Path(path).write_text(text + "\n")


# CHECKING A FILE

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_curve(path, key, curve):
    names = CURVES[key]
    if not isinstance(curve, dict):
        raise BlockDataError(f"{path}: {key} is not an object")
    for name in names:
        values = curve.get(name)
        if not isinstance(values, list):
            raise BlockDataError(f"{path}: {key}.{name} is missing or not an array")
        bad = [index for index, value in enumerate(values) if not is_number(value)]
        if bad:
            raise BlockDataError(f"{path}: {key}.{name}[{bad[0]}] is not a finite number: {values[bad[0]]!r}")
    x_name = names[0]
    xs = curve[x_name]
    for name in names[1:]:
        if len(curve[name]) != len(xs):
            raise BlockDataError(f"{path}: {key}.{x_name} has {len(xs)} values and {key}.{name} {len(curve[name])}")
    if len(xs) < 2:
        raise BlockDataError(f"{path}: {key} has fewer than two points")
    points = sorted(zip(*(curve[name] for name in names)))
    for a, b in zip(points, points[1:]):
        if b[0] <= a[0]:
            raise BlockDataError(f"{path}: {key}.{x_name} repeats {a[0]!r}")
    for index, name in enumerate(names):
        curve[name] = [point[index] for point in points]


def load(path, parts=None):
    """Read a block JSON and check it; parts defaults to every part that the file holds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockDataError(f"cannot read {path}: {error.strerror}")

    def reject(token):
        raise BlockDataError(f"{path}: {token} is not a number")

    try:
        data = json.loads(text, parse_constant=reject)
    except ValueError as error:
        raise BlockDataError(f"{path}: not JSON: {error}")
    if not isinstance(data, dict):
        raise BlockDataError(f"{path}: not a JSON object")

    if not isinstance(data.get("corner"), str):
        raise BlockDataError(f"{path}: corner is missing or not a name")
    for key in ("vdd", "temp", "vcm"):
        if not is_number(data.get(key)):
            raise BlockDataError(f"{path}: {key} is missing or not a finite number")

    if parts is None:
        parts = [part for part in PARTS if any(key in data for key in PART_KEYS[part])]
        if not parts:
            raise BlockDataError(f"{path}: holds no part")
    else:
        try:
            parts = parse_parts(parts)
        except SimulationError as error:
            raise BlockDataError(str(error))

    for part in parts:
        for key in PART_KEYS[part]:
            if key not in data:
                raise BlockDataError(f"{path}: part {part} lacks {key}")
            if key in CURVES:
                check_curve(path, key, data[key])
            elif not is_number(data[key]):
                raise BlockDataError(f"{path}: {key} is not a finite number: {data[key]!r}")
    if "dc" in parts and not 0 < data["cvg1_f"] < 1e-11:
        raise BlockDataError(f"{path}: cvg1_f is no capacitance of the virtual ground: {data['cvg1_f']!r}")
    if "noise" in parts:
        noise = data["ota1_noise"]
        for name in NOISE_FIGURES:
            if not is_number(noise.get(name)) or noise[name] <= 0:
                raise BlockDataError(f"{path}: ota1_noise.{name} is missing or not a positive number")
        if noise["freq"][0] <= 0 or min(noise["density"]) <= 0:
            raise BlockDataError(f"{path}: ota1_noise holds a frequency or density that is not positive")
    return data


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hibmon.blocks",
                                     description="Block simulations that give the loop model its parameters at one corner.")
    parser.add_argument("--out", required=True, help="JSON file to write")
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated: " + ", ".join(PARTS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--dir", help="work folder for decks and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    workdir = args.dir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("blocks: error: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    figures = {}
    try:
        data = run(args.parts, workdir, args.jobs, figures)
        write(data, args.out)
        load(args.out, args.parts)
    except (SimulationError, BlockDataError, OSError) as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
