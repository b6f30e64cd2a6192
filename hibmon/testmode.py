import argparse
import os
import re
import subprocess
import sys

from hibmon import count, units

PERIOD = 976.6e-9
CLOCKS = 256
MIDSCALE = 128
RECORD = "testmode.txt"
LOG = "run.log"
WORD_BITS = [f"word{bit}" for bit in range(8, -1, -1)]
COLUMNS = ("clk", "rstb", "dout", "vdd", "sel", "done", "pol", *WORD_BITS)

# A level between these fractions of VDD is neither 0 nor 1.
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# Lines of an ngspice log that void a run.
FAILURES = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|icarus shim|\bfailed!|unable to open",
    re.IGNORECASE,
)


class TestModeError(Exception):
    pass


# RECORD
def read_record(path):
    try:
        time, rows = count.read_waveform(path, COLUMNS)
    except count.WaveformError as error:
        raise TestModeError(str(error))
    if len(time) < 2:
        raise TestModeError(f"{path}: no waveform")
    return time, rows


def level(time, rows, column, when):
    if when > time[-1]:
        raise TestModeError(f"{column} wanted at {when * 1e6:.3f} us, record ends at {time[-1] * 1e6:.3f} us")
    value, vdd = count.value_at(time, rows, column, when)
    if value <= LOW_LEVEL * vdd:
        return 0
    if value >= HIGH_LEVEL * vdd:
        return 1
    raise TestModeError(f"{column} is {value:.3f} V at {when * 1e6:.3f} us, neither 0 nor 1")


def word_at(time, rows, when):
    value = 0
    for column in WORD_BITS:
        value = 2 * value + level(time, rows, column, when)
    return value


# WINDOWS
def latch_ones(time, rows, written):
    """Ones of the latch over the window that the controller wrote at time written."""
    releases = [t for t in count.rising_edges(time, rows, "rstb") if t < written]
    if not releases:
        raise TestModeError(f"no RSTB release before the word written at {written * 1e6:.3f} us")
    release = releases[-1]
    clocks = (written - release) / PERIOD
    if abs(clocks - CLOCKS) > 0.25:
        raise TestModeError(f"the word was written {clocks:.2f} clocks after RSTB rose, not {CLOCKS}")

    # Start the record at the reset before this release, so that count.py takes this window.
    resets = [t for t in count.falling_edges(time, rows, "rstb") if t < release]
    start = resets[-1] if resets else time[0]
    first = next(k for k, t in enumerate(time) if t >= start)
    try:
        return count.ones_count(time[first:], rows[first:])
    except count.WaveformError as error:
        raise TestModeError(f"latch count: {error}")


def writes(time, rows):
    """Times at which WORD was written: the rise of DONE, then each change of POL."""
    done = count.rising_edges(time, rows, "done")
    if len(done) != 1:
        raise TestModeError(f"DONE rose {len(done)} times, once expected")
    changes = count.rising_edges(time, rows, "pol") + count.falling_edges(time, rows, "pol")
    later = [t for t in changes if t > done[0] + PERIOD / 2]
    return [done[0]] + sorted(later)


def settled(when):
    return when + 0.1 * PERIOD


def zero_figures(time, rows):
    if level(time, rows, "sel", time[-1]) != 0:
        raise TestModeError("SEL is high, the zero code needs it low")
    written = writes(time, rows)[0]
    if level(time, rows, "pol", settled(written)) != 0:
        raise TestModeError("POL is high in the zero code")
    word = word_at(time, rows, settled(written))
    ones = latch_ones(time, rows, written)
    return {
        "word": word,
        "zero_error_lsb": abs(word - MIDSCALE),
        "latch_ones": ones,
        "word_latch_diff": abs(word - ones),
    }


def gain_figures(time, rows):
    if level(time, rows, "sel", time[-1]) != 1:
        raise TestModeError("SEL is low, the gain code needs it high")
    written = writes(time, rows)
    if len(written) < 2:
        raise TestModeError("only one gain window was written, two needed")
    figures = {}
    for when, polarity, name in zip(written[:2], (1, 0), ("pos", "neg")):
        if level(time, rows, "pol", settled(when)) != polarity:
            raise TestModeError(f"POL of the {name} window is {1 - polarity}")
        figures[f"word_{name}"] = word_at(time, rows, settled(when))
        figures[f"latch_ones_{name}"] = latch_ones(time, rows, when)
    return figures


def figures_of(folder, gain):
    time, rows = read_record(os.path.join(folder, RECORD))
    figures = gain_figures(time, rows) if gain else zero_figures(time, rows)
    try:
        figures["analysis_s"] = count.analysis_seconds(os.path.join(folder, LOG))
    except (count.WaveformError, OSError) as error:
        raise TestModeError(str(error))
    return figures


# RUNNABLE DECK
def expand(path, root, pdk, seen=()):
    """Lines of a deck with $ROOT and $PDK_ROOT replaced and the project's own includes inlined."""
    if path in seen:
        raise TestModeError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TestModeError(f"cannot read {path}: {error.strerror}")

    out = []
    for line in lines:
        line = line.replace("$PDK_ROOT", pdk).replace("$ROOT", root)
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            target = words[1].strip().strip("\"'")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            target = os.path.abspath(target)
            if not os.path.isfile(target):
                raise TestModeError(f"{path}: included file {target} is missing")
            if target.startswith(root + os.sep):
                out.append(f"* {words[0]} {target}")
                out.extend(expand(target, root, pdk, seen + (path,)))
                continue
            line = f'.include "{target}"'
        out.append(line)
    return out


def cosim_images(lines):
    images = []
    for line in lines:
        if "d_cosim" in line:
            images += re.findall(r"sim_args\s*=\s*\[\s*\"([^\"]+)\"", line)
    return images


def link_images(lines, workdir):
    """Point each d_cosim image at a lower-case link in workdir.

    ngspice lower-cases the deck, sim_args included, so an image under a path with capitals is not found.
    """
    for number, image in enumerate(dict.fromkeys(cosim_images(lines))):
        if not os.path.isfile(image):
            raise TestModeError(f"controller image {image} is missing (make cosim)")
        link = os.path.join(workdir, f"cosim{number}.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.abspath(image), link)
        lines = [line.replace(f'"{image}"', f'"cosim{number}.vvp"') for line in lines]
    return lines


def run_deck(deck, workdir, header, netlist, root):
    """Run a test-mode deck outside signoff and return its figures.

    The header (models, .temp, .param vdd) and the netlist (leaf cells) are those that signoff
    hands a command bench. Raises TestModeError on any ngspice error or missing figure.
    """
    root = os.path.abspath(root)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TestModeError("PDK_ROOT is not set")
    for name, path in (("header", header), ("netlist", netlist)):
        if not os.path.isfile(path):
            raise TestModeError(f"{name} {path} is missing")

    lines = expand(os.path.abspath(deck), root, pdk)
    os.makedirs(workdir, exist_ok=True)
    lines = link_images(lines, workdir)
    controls = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise TestModeError(f"{deck}: {len(controls)} .control sections, one expected")
    lines.insert(controls[0] + 1, "set num_threads=1")
    title = lines[0] if lines and lines[0].startswith("*") else "* test-mode deck"
    body = lines[1:] if lines and lines[0].startswith("*") else lines

    os.makedirs(workdir, exist_ok=True)
    simulated = os.path.join(workdir, "simulated.spice")
    print(units.simulated_netlist(header, netlist, simulated))
    text = [title, f'.include "{os.path.abspath(header)}"', f'.include "{os.path.abspath(simulated)}"', *body]
    for name in (RECORD, LOG):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write("\n".join(text) + "\n")
    # The decks are parsed as signoff parses them.
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    with open(os.path.join(workdir, LOG), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise TestModeError(f"cannot start ngspice: {error.strerror}")
    with open(os.path.join(workdir, LOG)) as log:
        failures = [line.strip() for line in log if FAILURES.search(line)]
    if result.returncode != 0:
        raise TestModeError(f"ngspice exited with {result.returncode}, see {os.path.join(workdir, LOG)}")
    if failures:
        raise TestModeError(f"ngspice error in {os.path.join(workdir, LOG)}: {failures[0]}")

    time, rows = read_record(os.path.join(workdir, RECORD))
    gain = level(time, rows, "sel", time[-1]) == 1
    return figures_of(workdir, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a test-mode run with hibmon_ctrl co-simulated")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--zero", action="store_true", help="zero code: word, zero_error_lsb, latch_ones")
    mode.add_argument("--gain", action="store_true", help="gain code: word_pos, word_neg and their latch ones")
    mode.add_argument("--run", metavar="DECK", help="write and run DECK outside signoff")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.run:
            if not args.header or not args.netlist:
                raise TestModeError("--run needs --header and --netlist, or SIGNOFF_HEADER and SIGNOFF_NETLIST")
            figures = run_deck(args.run, args.dir, args.header, args.netlist, args.root)
        else:
            figures = figures_of(args.dir, args.gain)
    except TestModeError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
