"""Parallel MOSFET units as the simulator sees them.

A drawn cell extracts as one instance per unit: the first OTA's 97 MOSFETs are 25 distinct devices in
parallel groups. Units whose terminals, model and parameters are all the same carry the same current, so one
instance with m = N is the same circuit and costs one device evaluation in place of N. The whole-modulator
benches simulate such a copy of the netlist that signoff gives them. With mismatch on, every unit draws its
own threshold, so the units stay apart.
"""
import re

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
EQUALS = re.compile(r"\s*=\s*")
MISMATCH_OFF = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)


def logical_lines(text):
    """The netlist's lines with each + continuation joined to its line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def unit_key(line):
    """(terminals and model, parameters) of a MOSFET subcircuit instance, or None for any other line."""
    words = EQUALS.sub("=", line).split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not FET.match(words[5]):
        return None
    params = words[6:]
    if any(word.count("=") != 1 for word in params):
        return None
    names = [word.split("=")[0].lower() for word in params]
    if "m" in names or len(set(names)) != len(names):
        return None
    return tuple(words[1:6]), tuple(sorted(word.lower() for word in params))


def merge(text):
    """The netlist with each group of identical parallel units as one instance; and (units, instances)."""
    out, body, groups = [], None, {}
    units = instances = 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            out.append(line)
            body, groups = [], {}
            continue
        if head == ".ends" and body is not None:
            for entry in body:
                if isinstance(entry, tuple):
                    first, count = groups[entry]
                    out.append(first + (f" m={count}" if count > 1 else ""))
                else:
                    out.append(entry)
            out.append(line)
            body = None
            continue
        key = unit_key(line) if body is not None else None
        if key is None:
            (out if body is None else body).append(line)
            continue
        units += 1
        if key in groups:
            groups[key][1] += 1
        else:
            instances += 1
            groups[key] = [line, 1]
            body.append(key)
    if body is not None:
        raise ValueError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n", units, instances


def simulated_netlist(header, netlist, copy):
    """Write the netlist that a whole-modulator run simulates to copy, and say how it was made.

    Units are merged only where the header turns mismatch off.
    """
    with open(header) as handle:
        mismatch_off = MISMATCH_OFF.search(handle.read()) is not None
    with open(netlist) as handle:
        text = handle.read()
    if mismatch_off:
        text, units, instances = merge(text)
        note = f"{units} MOSFET units simulated as {instances} instances, identical parallel units merged"
    else:
        note = "mismatch is on, so every MOSFET unit is simulated apart"
    with open(copy, "w") as handle:
        handle.write(text)
    return note
