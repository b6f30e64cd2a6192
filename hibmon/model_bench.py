import argparse
import json
import os
import re
import subprocess
import sys
import threading

import numpy as np

from hibmon import blocks, count, model, testmode

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SNDR_CLOCKS = 2 ** 17
LONG_CLOCKS = 2 ** 20
SEED = 1
COUNT_PARTS = ["dc", "settle", "comparator"]
SNDR_PARTS = ["dc", "settle", "noise", "comparator"]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff or set it by hand")
    return value


# TRANSISTOR RUN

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


def modulator_deck(xin, header, netlist, root=ROOT):
    with open(os.path.join(root, "benches", "mod_dc.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    body = expand_includes(body, root).replace(".control\n", ".control\nset num_threads=1\n", 1)
    return f"* mod_dc at xin = {xin:g}\n.include {header}\n.include {netlist}\n.param xin = {xin:g}\n{body}\n"


def start_modulator(xin, workdir, header, netlist):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "mod_dc.sp")
    with open(deck, "w") as handle:
        handle.write(modulator_deck(xin, header, netlist))
    log = open(os.path.join(workdir, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "mod_dc.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def finish_modulator(process, workdir):
    if process.wait() != 0:
        raise BenchError(f"ngspice failed in {workdir} (exit {process.returncode}), see run.log")
    with open(os.path.join(workdir, "run.log")) as handle:
        log = handle.read()
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"ngspice reported an error in {workdir}/run.log")
    time, rows = count.read_waveform(os.path.join(workdir, "bits.txt"))
    return count.counted_bits(time, rows)


# BLOCK SIMULATIONS

def block_data(parts, workdir, jobs):
    os.makedirs(workdir, exist_ok=True)
    data = blocks.run(parts, workdir, jobs)
    path = os.path.join(workdir, "blocks.json")
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
    return model.Corner(blocks.load(path))


# BENCHES

def sndr(args):
    workdir = args.dir
    corner = block_data(SNDR_PARTS, os.path.join(workdir, "blocks"), args.jobs)
    report_sndr(corner, args.clocks, args.seed)


def report_sndr(corner, clocks, seed):
    bits, bin_index = model.modulate(corner, clocks, seed=seed)
    figures = model.analyse(model.bipolar(bits), bin_index)
    ideal_bits, _ = model.modulate(corner, clocks, ideal=True)
    ideal = model.analyse(model.bipolar(ideal_bits), bin_index)
    leakage = model.window_leakage(model.bipolar(ideal_bits))
    print(f"corner {corner.name}, {clocks} clocks, sine of {model.SIGNAL_DBFS:g} dBFS on bin {bin_index} "
          f"({bin_index * model.FS / clocks:.1f} Hz), noise seed {seed}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"snr_db = {figures['snr_db']:.2f}")
    print(f"noise_uv = {figures['noise_uv']:.3f}")
    print(f"distortion_uv = {figures['distortion_uv']:.3f}")
    print(f"signal_mv = {figures['signal_mv']:.2f}")
    print(f"ideal_noise_uv = {ideal['noise_uv']:.3f}")
    print(f"leakage_margin_db = {10 * np.log10(ideal['noise'] / leakage):.1f}")
    print("the noise terms are estimates from one seeded record")


def count_bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    inputs = args.xin
    if inputs is None:
        inputs = [float(environment("SIGNOFF_XIN"))]

    runs = {}
    for xin in inputs:
        folder = os.path.join(args.dir, f"mod_dc_{xin:g}")
        runs[xin] = (start_modulator(xin, folder, header, netlist), folder)

    # the block simulations run while the transistor runs go on
    try:
        corner = block_data(COUNT_PARTS, os.path.join(args.dir, "blocks"), args.jobs)
    finally:
        transistor = {xin: finish_modulator(process, folder) for xin, (process, folder) in runs.items()}

    worst = 0
    for xin in inputs:
        ones = sum(transistor[xin])
        expected = model.dc_count(corner, xin)
        print(f"at {xin:+g} Vref the transistors count {ones} ones and the model {expected}")
        if len(inputs) == 1:
            print(f"transistor_ones = {ones}")
            print(f"model_ones = {expected}")
        worst = max(worst, abs(ones - expected))
    print(f"count_diff = {worst}")


def gain_bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    result = {}

    def transistors():
        try:
            result["words"] = testmode.run_deck(os.path.join(ROOT, "benches", "testmode_gain.sp"),
                                                os.path.join(args.dir, "testmode_gain"), header, netlist, ROOT)
        except Exception as error:
            result["error"] = error

    # the transistor run goes on while the block simulations run
    thread = threading.Thread(target=transistors)
    thread.start()
    try:
        corner = block_data(COUNT_PARTS, os.path.join(args.dir, "blocks"), args.jobs)
    finally:
        thread.join()
    if "error" in result:
        raise result["error"]

    expected = model.gain_words(corner)
    worst = 0
    for name in ("word_pos", "word_neg"):
        word = int(result["words"][name])
        print(f"{name} = {word}")
        print(f"model_{name} = {expected[name]}")
        worst = max(worst, abs(word - expected[name]))
    for name in ("latch_ones_pos", "latch_ones_neg"):
        print(f"{name} = {result['words'][name]}")
    print(f"gain_diff = {worst}")


def words(args):
    corner = model.Corner(blocks.load(args.blocks))
    for name, value in model.gain_words(corner).items():
        print(f"{name} = {value}")


def long_record(args):
    for path in args.blocks:
        report_sndr(model.Corner(blocks.load(path)), args.clocks, args.seed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model benches of hibmon")
    commands = parser.add_subparsers(dest="bench", required=True)

    bench = commands.add_parser("sndr", help="block simulations at the corner, then the model's SNDR")
    bench.add_argument("--clocks", type=int, default=SNDR_CLOCKS)
    bench.add_argument("--seed", type=int, default=SEED)
    bench.set_defaults(run=sndr)

    bench = commands.add_parser("count", help="model against the transistors at a DC input")
    bench.add_argument("--xin", type=lambda text: [float(x) for x in text.split(",")])
    bench.set_defaults(run=count_bench)

    bench = commands.add_parser("gain", help="test-mode gain words on transistors against the model")
    bench.set_defaults(run=gain_bench)

    bench = commands.add_parser("words", help="expected gain words from block data")
    bench.add_argument("blocks")
    bench.set_defaults(run=words)

    bench = commands.add_parser("long", help="SNDR of a long record from block data")
    bench.add_argument("blocks", nargs="+")
    bench.add_argument("--clocks", type=int, default=LONG_CLOCKS)
    bench.add_argument("--seed", type=int, default=SEED)
    bench.set_defaults(run=long_record)

    for bench in commands.choices.values():
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
        bench.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (BenchError, blocks.BlockDataError, blocks.SimulationError, model.ModelDataError, count.WaveformError,
            testmode.TestModeError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
