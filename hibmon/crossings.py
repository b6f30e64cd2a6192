import re
import sys

# name, process, vdd, temp, res, cap
CROSSINGS = [
    ("ss_1v62_85", "ss", 1.62, 85, "high", "high"),
    ("ss_1v98_m40", "ss", 1.98, -40, "high", "high"),
    ("ff_1v98_m40", "ff", 1.98, -40, "low", "low"),
    ("sf_1v62_m40", "sf", 1.62, -40, None, None),
    ("fs_1v62_m40", "fs", 1.62, -40, None, None),
    ("sf_1v98_85", "sf", 1.98, 85, None, None),
    ("fs_1v98_85", "fs", 1.98, 85, None, None),
    ("tt_1v62_m40_res_high_cap_low", "tt", 1.62, -40, "high", "low"),
    ("tt_1v62_85_res_low_cap_high", "tt", 1.62, 85, "low", "high"),
    ("ss_1v62_m40_low", "ss", 1.62, -40, "low", "low"),
    ("ff_1v62_85_high", "ff", 1.62, 85, "high", "high"),
]

# Benches that need a typical corner or that only plant faults stay out.
LEFT_OUT = {"comparator_offset"}

BIAS = """
# BIAS
[[bench]]
name = "ibias_startup"
deck = "benches/ibias_startup.sp"

[[spec]]
name = "bias_startup"
figure = "ibias_startup.settle_error_pct"
max = 5
unit = "%"
about = "Bias current error 20 us after a 10 us supply ramp"
"""


def blocks(text):
    """Split a configuration into its preamble and its [table] or [[array]] blocks."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return parts[0], parts[1:]


def corner_block(name, process, vdd, temp, res, cap):
    if (res is None) != (cap is None):
        raise ValueError(f"{name}: res and cap must both be given or both be typical")
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if res:
        lines += [f'res = "{res}"', f'cap = "{cap}"']
    return "\n".join(lines) + "\n\n"


def field(block, key):
    found = re.search(rf'(?m)^{key}\s*=\s*"([^"]*)"', block)
    return found.group(1) if found else None


def crossing_config(text):
    preamble, parts = blocks(text)
    kept = []
    for part in parts:
        header = part.splitlines()[0].strip()
        if header in ("[[corner]]", "[[fault]]"):
            continue
        if header == "[[bench]]" and field(part, "name") in LEFT_OUT:
            continue
        if header == "[[spec]]" and field(part, "figure").split(".")[0] in LEFT_OUT:
            continue
        kept.append(part)
    if not any(part.startswith("[library]") for part in kept):
        raise ValueError("configuration has no [library]")
    corners = "".join(corner_block(*crossing) for crossing in CROSSINGS)
    preamble = re.sub(r"(?m)^kind", 'name = "crossings"\nkind', preamble, count=1)
    return preamble + corners + "".join(kept) + BIAS


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m hibmon.crossings CASES.toml OUT.toml", file=sys.stderr)
        return 2
    source, target = argv
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write("# Written by hibmon/crossings.py from " + source + "; run outside CI.\n")
        handle.write(crossing_config(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
