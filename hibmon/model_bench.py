import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

from hibmon import blocks, count, model, testmode, units

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SNDR_CLOCKS = 2 ** 17
LONG_CLOCKS = 2 ** 20
SEEDS = tuple(range(1, 17))
COUNT_PARTS = ["dc", "settle", "comparator"]
SNDR_PARTS = ["dc", "settle", "noise", "comparator"]
STEP_PARTS = ["dc", "settle"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff or set it by hand")
    return value


# TRANSISTOR RUNS

def expand_includes(text, root):
    """Inline every .include of a project file, so that the deck runs outside signoff."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found and found.group(1).endswith(".inc"):
            with open(os.path.join(root, found.group(1))) as handle:
                lines.append(expand_includes(handle.read(), root))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines)


def deck_text(name, params, header, netlist, root=ROOT):
    """A bench deck of benches/ with the corner's header and netlist, and params set ahead of it."""
    with open(os.path.join(root, "benches", name)) as handle:
        title, body = handle.read().split("\n", 1)
    body = expand_includes(body, root).replace(".control\n", ".control\nset num_threads=1\n", 1)
    settings = "".join(f".param {key} = {value}\n" for key, value in params.items())
    return f"{title}\n.include {header}\n.include {netlist}\n{settings}{body}\n"


def start_deck(text, workdir, name):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, name), "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def finish_deck(process, workdir):
    """Wait for a run and return its log, which must hold no error."""
    if process.wait() != 0:
        raise BenchError(f"ngspice failed in {workdir} (exit {process.returncode}), see run.log")
    with open(os.path.join(workdir, "run.log")) as handle:
        log = handle.read()
    errors = blocks.log_errors(log)
    if errors:
        raise BenchError(f"ngspice reported an error in {workdir}/run.log: {errors[0]}")
    return log


def log_figure(log, name, where):
    values = [value for key, value in FIGURE_LINE.findall(log) if key == name]
    if not values:
        raise BenchError(f"{where}: no {name} in the log")
    try:
        value = float(values[-1])
    except ValueError:
        raise BenchError(f"{where}: {name} = {values[-1]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is not finite")
    return value


def modulator_deck(xin, header, netlist, root=ROOT):
    return deck_text("mod_dc.sp", {"xin": f"{xin:g}"}, header, netlist, root)


# BLOCK SIMULATIONS

def shared_folder():
    """Beside the bench folders of this signoff run, where its benches share their block simulations."""
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(folder))), "shared_blocks") if folder else None


def block_data(parts, workdir, jobs, drop=()):
    os.makedirs(workdir, exist_ok=True)
    data = blocks.run(parts, workdir, jobs, shared=shared_folder(), drop=drop)
    path = os.path.join(workdir, "blocks.json")
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
    return model.Corner(blocks.load(path))


def in_background(work):
    """Run work() in a thread; the returned join() gives its result or raises its error."""
    result = {}

    def target():
        try:
            result["value"] = work()
        except Exception as error:
            result["error"] = error

    thread = threading.Thread(target=target)
    thread.start()

    def join():
        thread.join()
        if "error" in result:
            raise result["error"]
        return result["value"]

    return join


# BENCHES

def mod_dc(args):
    """The whole modulator at one DC input on transistors, then the model from the same reset state."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    xin = args.xin if args.xin is not None else float(environment("SIGNOFF_XIN"))
    folder = os.path.join(args.dir, "transistors")
    os.makedirs(folder, exist_ok=True)
    simulated = os.path.join(folder, "simulated.spice")
    print(units.simulated_netlist(header, netlist, simulated))
    process = start_deck(modulator_deck(xin, header, simulated), folder, "mod_dc.sp")

    # the block simulations run while the transistor run goes on
    try:
        corner = block_data(COUNT_PARTS, os.path.join(args.dir, "blocks"), args.jobs, drop=("xin",))
    finally:
        log = finish_deck(process, folder)
    time, rows = count.read_waveform(os.path.join(folder, "bits.txt"))
    bits = count.counted_bits(time, rows)
    ones = sum(bits)
    expected = model.dc_count(corner, xin)

    print(f"at {xin:+g} Vref the transistors count {ones} ones and the model {expected}")
    print(f"first eight bits: {''.join(str(bit) for bit in bits[:8])}")
    print(f"ones = {ones}")
    print(f"first_bits = {count.first_bits(bits)}")
    print(f"count_error = {abs(ones - count.CLOCKS / 2 * (1 + xin)):g}")
    print(f"idd_ua = {log_figure(log, 'idd_ua', folder):.4g}")
    print(f"analysis_s = {count.analysis_seconds(os.path.join(folder, 'run.log')):g}")
    print(f"model_ones = {expected}")
    print(f"count_diff = {abs(ones - expected)}")


def sndr(args):
    corner = block_data(SNDR_PARTS, os.path.join(args.dir, "blocks"), args.jobs)
    report_sndr(corner, args.clocks, args.seeds)


def noise_terms(corner):
    """In-band estimates of the noise sources, input-referred, V rms."""
    terms = {"ktc": model.ktc_sigma(model.CS1, corner.temp) / math.sqrt(model.OSR)}
    if corner.noise is not None:
        flicker = model.flicker_psd(corner.noise)
        terms["ota_flicker"] = math.sqrt(model.band_floor(flicker, model.LOW_EDGE, model.BAND))
        parasitic = corner.cvg1 / model.CS1
        # white noise enters as (1 + p) vn(end of p2) - p vn(end of p1), the two samples independent
        power = ((1 + parasitic) ** 2 * model.white_sigma(corner.noise, "p2") ** 2
                 + parasitic ** 2 * model.white_sigma(corner.noise, "p1") ** 2)
        terms["ota_folded"] = math.sqrt(power / model.OSR)
    return terms


def report_sndr(corner, clocks, seeds):
    result = model.seeded_sndr(corner, clocks, seeds)
    runs = result["runs"]
    bin_index = model.signal_bin(clocks)
    ideal_bits, _ = model.modulate(corner, clocks, ideal=True)
    ideal = model.analyse(model.bipolar(ideal_bits), bin_index)
    leakage = model.window_leakage(model.bipolar(ideal_bits))
    worst = min(runs, key=lambda run: run["sndr_db"])
    best = max(runs, key=lambda run: run["sndr_db"])

    print(f"corner {corner.name}, {clocks} clocks, sine of {model.SIGNAL_DBFS:g} dBFS on bin {bin_index} "
          f"({bin_index * model.FS / clocks:.1f} Hz), band {model.LOW_EDGE:g} Hz to {model.BAND:g} Hz, "
          f"seeds {seeds[0]} to {seeds[-1]}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"snr_db = {result['snr_db']:.2f}")
    print(f"noise_uv = {result['noise_uv']:.3f}")
    print(f"distortion_uv = {result['distortion_uv']:.3f}")
    print(f"signal_mv = {result['signal_mv']:.2f}")
    print(f"sndr_worst_seed_db = {worst['sndr_db']:.2f}")
    print(f"sndr_best_seed_db = {best['sndr_db']:.2f}")
    print(f"worst seed {worst['seed']}, best seed {best['seed']}")
    print(f"ideal_noise_uv = {ideal['noise_uv']:.3f}")
    print(f"leakage_margin_db = {10 * np.log10(ideal['noise'] / leakage):.1f}")
    for name, value in noise_terms(corner).items():
        print(f"{name}_uv = {1e6 * value:.3f}")
    if corner.noise is not None:
        print(f"vg_ratio = {corner.cvg1 / model.CS1:.3f}")
    print(f"int1_chop_uv = {1e6 * corner.integrators()[0].chop:.2f}")
    print(f"the SNDR is taken on the mean powers of {len(seeds)} records; its noise terms are estimates from .noise")


def gain_bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    transistors = in_background(lambda: testmode.run_deck(
        os.path.join(ROOT, "benches", "testmode_gain.sp"), os.path.join(args.dir, "testmode_gain"),
        header, netlist, ROOT))
    try:
        corner = block_data(COUNT_PARTS, os.path.join(args.dir, "blocks"), args.jobs)
    finally:
        words = transistors()

    expected = model.gain_words(corner)
    worst = 0
    for name in ("word_pos", "word_neg"):
        word = int(words[name])
        print(f"{name} = {word}")
        print(f"model_{name} = {expected[name]}")
        worst = max(worst, abs(word - expected[name]))
    for name in ("latch_ones_pos", "latch_ones_neg"):
        print(f"{name} = {words[name]}")
    print(f"gain_diff = {worst}")


# ONE-STEP CHECK OF THE FIRST INTEGRATOR

STRETCH = 12          # clocks around each peak of v1
STEP_LIMIT = 0.5      # largest v1 step of a bridge clock, V
STEP_VIN_LIMIT = 0.6  # largest |vin| of a bridge clock, V


def bridge(start, target, forced_first):
    """Clocks that move an ideal first integrator from start to target, as (vin, bit) pairs.

    Each clock steps by 0.5 (vin - vdac). A first clock with the forced bit (VREFN) can only rise.
    """
    clocks = []
    if forced_first:
        step = min(max(target - start, 0.0), STEP_LIMIT)
        clocks.append((2 * step - model.VREF, 0))
        start += step
    remaining = target - start
    count = math.ceil(abs(remaining) / STEP_LIMIT - 1e-9) if abs(remaining) > 1e-6 else 0
    for _ in range(count):
        step = remaining / count
        clocks.append((2 * step - model.VREF, 0) if step >= 0 else (2 * step + model.VREF, 1))
    for vin, _ in clocks:
        if abs(vin) > STEP_VIN_LIMIT + 1e-9:
            raise BenchError(f"bridge needs vin = {vin:.3f} V")
    return clocks


def step_sequence():
    """Input and DAC bit of every clock of the one-step bench, clock 0 the forced one after release.

    Two stretches of the ideal loop's -6 dBFS record, around the highest and the lowest v1, joined by
    bridge clocks that bring the integrator to where each stretch starts.
    """
    vin, _ = model.sine_input(SNDR_CLOCKS)
    trace = []
    bits = model.run_loop(vin, model.Integrator(model.CS1 / model.CI1), model.Integrator(model.CS2 / model.CI2),
                          trace=trace)
    trace = np.array(trace)
    dac = np.concatenate([[0], bits])  # the DAC bit of clock n is the decision of clock n - 1

    sequence, level = [], 0.0
    for peak in (int(np.argmax(trace)), int(np.argmin(trace))):
        first = max(peak - STRETCH // 2, 1)
        joined = bridge(level, trace[first - 1], forced_first=not sequence)
        sequence += joined
        sequence += [(float(vin[n]), int(dac[n])) for n in range(first, first + STRETCH)]
        level = trace[first + STRETCH - 1]
    return sequence


def step_deck(sequence, header, netlist):
    """The int1_step deck with its input, bit and read marks for the sequence."""
    period = 976.6e-9
    vin = [f"0 {{vdd/2{sequence[0][0]:+.6f}}}"]
    bit = [f"0 {'{vdd}' if sequence[0][1] else '0'}"]
    marks, level = [], 0
    for n, (value, decision) in enumerate(sequence):
        if n > 0:
            change = (1.25 + n) * period
            before = sequence[n - 1]
            vin.append(f"{change:.7e} {{vdd/2{before[0]:+.6f}}} {change + 1e-9:.7e} {{vdd/2{value:+.6f}}}")
            rise = (1.5 + n) * period + 20e-9
            old, new = ("{vdd}" if before[1] else "0"), ("{vdd}" if decision else "0")
            bit.append(f"{rise:.7e} {old} {rise + 1e-9:.7e} {new}")
        marks.append(f"{read_time(n):.7e} {level:g}")
        level = 1e-3 - level
    text = deck_text("int1_step.sp", {}, header, netlist)
    return (text.replace("@VIN_PWL@", "\n+ ".join(vin)).replace("@BIT_PWL@", "\n+ ".join(bit))
            .replace("@MARK_PWL@", "\n+ ".join(marks))
            .replace("@TSTOP@", f"{read_time(len(sequence) - 1) + 10e-9:.7e}"))


def read_time(n):
    """The end of the p2 of clock n, 3 ns ahead of the CLK rise that ends it."""
    return (2.5 + n) * 976.6e-9 - 3e-9


def step_bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    sequence = step_sequence()
    folder = os.path.join(args.dir, "transistors")
    process = start_deck(step_deck(sequence, header, netlist), folder, "int1_step.sp")
    try:
        workdir = os.path.join(args.dir, "blocks")
        os.makedirs(workdir, exist_ok=True)
        data = blocks.run(STEP_PARTS, workdir, args.jobs, integrators=("int1",))
        blocks.write(data, os.path.join(workdir, "blocks.json"))
        first = model.first_from_data(data)
    finally:
        finish_deck(process, folder)

    table = blocks.read_table(os.path.join(folder, "int1_step.txt"))
    time = blocks.column(table, "time", "int1_step.txt")
    out = blocks.column(table, "v(out)", "int1_step.txt")
    vcm = blocks.column(table, "v(vcm)", "int1_step.txt")
    v1 = np.array([blocks.sample(time, out, read_time(n)) - blocks.sample(time, vcm, read_time(n))
                   for n in range(len(sequence))])
    vin = [value for value, _ in sequence]
    bits = [decision for _, decision in sequence]
    difference = v1[1:] - model.predict_steps(first, v1, vin, bits)
    worst = int(np.argmax(np.abs(difference)))

    print(f"{len(sequence)} clocks, v1 from {v1.min():+.4f} V to {v1.max():+.4f} V")
    print(f"worst at clock {worst + 1}: v1 {v1[worst]:+.4f} V to {v1[worst + 1]:+.4f} V, "
          f"model {v1[worst + 1] - difference[worst]:+.4f} V")
    print(f"v1_max_v = {v1.max():.4f}")
    print(f"v1_min_v = {v1.min():.4f}")
    print(f"step_worst_mv = {1e3 * abs(difference[worst]):.4f}")
    print(f"step_rms_mv = {1e3 * math.sqrt(np.mean(difference ** 2)):.4f}")
    print(f"step_mean_mv = {1e3 * np.mean(difference):.4f}")


def words(args):
    corner = model.Corner(blocks.load(args.blocks))
    for name, value in model.gain_words(corner).items():
        print(f"{name} = {value}")


def long_record(args):
    for path in args.blocks:
        report_sndr(model.Corner(blocks.load(path)), args.clocks, args.seeds)


def seed_list(text):
    first, _, last = text.partition("-")
    seeds = tuple(range(int(first), int(last or first) + 1))
    if not seeds:
        raise argparse.ArgumentTypeError(f"no seeds in {text}")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(description="model benches of hibmon")
    commands = parser.add_subparsers(dest="bench", required=True)

    bench = commands.add_parser("dc", help="whole modulator at a DC input on transistors, and the model's count")
    bench.add_argument("--xin", type=float)
    bench.set_defaults(run=mod_dc)

    bench = commands.add_parser("sndr", help="block simulations at the corner, then the model's SNDR")
    bench.add_argument("--clocks", type=int, default=SNDR_CLOCKS)
    bench.add_argument("--seeds", type=seed_list, default=SEEDS)
    bench.set_defaults(run=sndr)

    bench = commands.add_parser("gain", help="test-mode gain words on transistors against the model")
    bench.set_defaults(run=gain_bench)

    bench = commands.add_parser("step", help="first integrator on transistors against the model, clock by clock")
    bench.set_defaults(run=step_bench)

    bench = commands.add_parser("words", help="expected gain words from block data")
    bench.add_argument("blocks")
    bench.set_defaults(run=words)

    bench = commands.add_parser("long", help="SNDR of a long record from block data")
    bench.add_argument("blocks", nargs="+")
    bench.add_argument("--clocks", type=int, default=LONG_CLOCKS)
    bench.add_argument("--seeds", type=seed_list, default=SEEDS)
    bench.set_defaults(run=long_record)

    for bench in commands.choices.values():
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
        bench.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (BenchError, blocks.BlockDataError, blocks.SimulationError, model.ModelDataError, count.WaveformError,
            testmode.TestModeError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
