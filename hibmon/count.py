import argparse
import math
import os
import re
import sys

CLOCKS = 256
COLUMNS = ("clk", "rstb", "dout", "vdd")


class WaveformError(Exception):
    pass


def read_waveform(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = lines[0].split()
    index = {}
    for column in columns:
        found = [i for i, name in enumerate(names) if name in (column, f"v({column})")]
        if len(found) != 1:
            raise WaveformError(f"{path}: header needs one column {column}, has {names}")
        index[column] = found[0]

    time, rows = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        if time and values[0] <= time[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        rows.append({column: values[index[column]] for column in columns})
    return time, rows


def rising_edges(time, rows, column):
    edges = []
    for k in range(1, len(rows)):
        low = rows[k - 1][column] < rows[k - 1]["vdd"] / 2
        high = rows[k][column] >= rows[k]["vdd"] / 2
        if low and high:
            edges.append(time[k])
    return edges


def falling_edges(time, rows, column):
    edges = []
    for k in range(1, len(rows)):
        high = rows[k - 1][column] >= rows[k - 1]["vdd"] / 2
        low = rows[k][column] < rows[k]["vdd"] / 2
        if high and low:
            edges.append(time[k])
    return edges


def value_at(time, rows, column, when):
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= when:
            lo = mid
        else:
            hi = mid
    return rows[lo][column], rows[lo]["vdd"]


def counted_bits(time, rows, clocks=CLOCKS):
    """Bits of dout, sampled in the middle of each p2 (CLK low).

    The first counted clock is the first rising CLK edge after RSTB rises.
    """
    release = rising_edges(time, rows, "rstb")
    if not release:
        raise WaveformError("rstb never rises")
    rises = [t for t in rising_edges(time, rows, "clk") if t > release[0]]
    falls = falling_edges(time, rows, "clk")
    if len(rises) < clocks + 1:
        raise WaveformError(f"only {max(len(rises) - 1, 0)} whole clocks after reset, {clocks} needed")

    bits = []
    for k in range(clocks):
        fall = [t for t in falls if rises[k] < t < rises[k + 1]]
        if len(fall) != 1:
            raise WaveformError(f"clock {k}: {len(fall)} falling edges between rising edges")
        middle = (fall[0] + rises[k + 1]) / 2
        level, vdd = value_at(time, rows, "dout", middle)
        bits.append(int(level >= vdd / 2))
    return bits


def ones_count(time, rows, clocks=CLOCKS):
    return sum(counted_bits(time, rows, clocks))


def first_bits(bits, count=8):
    """The first counted bits as one integer, the first bit as its most significant."""
    if len(bits) < count:
        raise WaveformError(f"only {len(bits)} bits, {count} needed")
    value = 0
    for bit in bits[:count]:
        value = 2 * value + bit
    return value


def analysis_seconds(log_path):
    with open(log_path) as handle:
        found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", handle.read())
    if not found:
        raise WaveformError(f"{log_path}: no analysis time")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="ones count of a transistor run")
    parser.add_argument("--xin", type=float, help="input as a fraction of Vref")
    parser.add_argument("--zero", action="store_true", help="print the zero-code distance from 128")
    parser.add_argument("--analysis-time", action="store_true", help="print the analysis time from run.log")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.xin is None and not args.zero:
        parser.error("give --xin or --zero")

    try:
        time, rows = read_waveform(os.path.join(args.dir, "bits.txt"))
        bits = counted_bits(time, rows)
        ones = sum(bits)
        print(f"ones = {ones}")
        print(f"first eight bits: {''.join(str(bit) for bit in bits[:8])}")
        print(f"first_bits = {first_bits(bits)}")
        if args.xin is not None:
            print(f"count_error = {abs(ones - CLOCKS / 2 * (1 + args.xin)):g}")
        if args.zero:
            print(f"zero_error_lsb = {abs(ones - CLOCKS / 2):g}")
        if args.analysis_time:
            print(f"analysis_s = {analysis_seconds(os.path.join(args.dir, 'run.log')):g}")
    except (WaveformError, OSError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
