import argparse
import itertools
import os
import re
import sys

import numpy as np

DEVICE_TERMINALS = {
    "nfet": ("d", "g", "s", "b"),
    "pfet": ("d", "g", "s", "b"),
    "diode": ("a", "c"),
}
LOW_VOLTAGE_FET = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
# the kit's well diodes, and pw2dn, the project's own copy of the p-well to deep n-well card
WELL_DIODE = re.compile(r"(sky130_fd_pr__model__parasitic__diode_\w+|pw2dn)$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim_m3_[12]|res_\w+|cap_var_\w+)$")
GROUND = {"0", "gnd"}


class ScanError(ValueError):
    pass


# RAW FILE

def read_raw(path):
    """ngspice binary raw file of one real transient plot: (names, data[points, variables])."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ScanError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ScanError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if fields.get("Flags") != "real":
        raise ScanError(f"{path}: only real plots are read, flags are {fields.get('Flags')!r}")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if count != len(names):
        raise ScanError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise ScanError(f"{path}: {data.size} values, expected {count * points} (truncated)")
    data = data.reshape(points, count)
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise ScanError(f"{path}: first variable is not an increasing time")
    return names, data


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ScanError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Top-level instance lines and the subcircuits: {name: (ports, instance lines)}."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ScanError(f"nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ScanError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword[0] == "x":
            (current[2] if current else top).append(line)
    if current is not None:
        raise ScanError(f"subcircuit {current[0]} has no .ends")
    return top, subcircuits


def split_instance(line):
    words = line.split()
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word.lower())
    if len(head) < 2:
        raise ScanError(f"unparsed instance line {line!r}")
    return words[0].lower(), head[:-1], head[-1]


def device_kind(model):
    fet = LOW_VOLTAGE_FET.match(model)
    if fet:
        return fet.group(1) + "fet"
    if WELL_DIODE.match(model):
        return "diode"
    if PASSIVE.match(model):
        return None
    raise ScanError(f"no rule for device model {model}")


def flatten(text):
    """Every 1.8 V fet and well diode as (path, kind, model, {terminal: node})."""
    top, subcircuits = parse_netlist(text)
    devices = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, model = split_instance(line)
            path = prefix + name
            resolved = [mapping.get(node, node if not prefix or node in GROUND else prefix + node)
                        for node in nodes]
            if model in subcircuits and not WELL_DIODE.match(model):
                ports, body = subcircuits[model]
                if len(ports) != len(resolved):
                    raise ScanError(f"{path}: {len(resolved)} nodes for {len(ports)} ports of {model}")
                walk(body, path + ".", dict(zip(ports, resolved)))
                continue
            kind = device_kind(model)
            if kind is None:
                continue
            terminals = DEVICE_TERMINALS[kind]
            if len(resolved) != len(terminals):
                raise ScanError(f"{path}: {model} needs {len(terminals)} nodes")
            devices.append((path, kind, model, dict(zip(terminals, resolved))))

    walk(top, "", {})
    return devices


# SCAN

def longest_above(time, value, limit):
    """Longest stretch of |value| above limit, crossings interpolated; seconds."""
    excess = np.abs(value) - limit
    above = excess > 0
    if not above.any():
        return 0.0
    longest = 0.0
    start = None
    for index in range(len(time)):
        if above[index] and start is None:
            if index == 0:
                start = time[0]
            else:
                fraction = -excess[index - 1] / (excess[index] - excess[index - 1])
                start = time[index - 1] + fraction * (time[index] - time[index - 1])
        elif not above[index] and start is not None:
            fraction = excess[index - 1] / (excess[index - 1] - excess[index])
            end = time[index - 1] + fraction * (time[index] - time[index - 1])
            longest = max(longest, end - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def junctions(kind, terminals):
    """(anode, cathode) of every bulk junction of a device."""
    if kind == "nfet":
        return [("b", "s"), ("b", "d")]
    if kind == "pfet":
        return [("s", "b"), ("d", "b")]
    return [("a", "c")]


def scan(devices, names, data, limit):
    index = {name: position for position, name in enumerate(names)}
    time = data[:, 0]

    def voltage(node):
        if node in GROUND:
            return np.zeros_like(time)
        key = f"v({node})"
        if key not in index:
            raise ScanError(f"node {node} is not in the raw file")
        return data[:, index[key]]

    stress = []
    forward = []
    for path, kind, model, terminals in devices:
        volts = {terminal: voltage(node) for terminal, node in terminals.items()}
        if kind != "diode":
            for first, second in itertools.combinations(("d", "g", "s", "b"), 2):
                difference = volts[first] - volts[second]
                stress.append((longest_above(time, difference, limit),
                               float(np.max(np.abs(difference))), path, first + second))
        for anode, cathode in junctions(kind, terminals):
            bias = float(np.max(volts[anode] - volts[cathode]))
            forward.append((bias, path, anode + cathode))
    if not stress:
        raise ScanError("no 1.8 V device found in the netlist")
    return max(stress), max(forward)


def main(argv=None):
    parser = argparse.ArgumentParser(description="terminal-pair stress of every 1.8 V device")
    parser.add_argument("raw")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--limit", type=float, default=2.1)
    parser.add_argument("--prefix", default="", help="figure name prefix")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=0.0, help="scan from this time, s")
    args = parser.parse_args(argv)

    text = "\n".join(open(os.path.join(args.dir, path)).read() for path in args.netlists)
    devices = flatten(text)
    names, data = read_raw(os.path.join(args.dir, args.raw))
    data = data[data[:, 0] >= args.start]
    if len(data) < 2:
        raise ScanError(f"nothing was simulated after {args.start} s")
    (longest, peak, path, pair), (bias, where, junction) = scan(devices, names, data, args.limit)

    print(f"worst pair: {path} {pair}, peak {peak:.3f} V over {len(devices)} devices")
    print(f"worst junction: {where} {junction}")
    print(f"{args.prefix}over_ns = {longest * 1e9:.4g}")
    print(f"{args.prefix}peak_pair_v = {peak:.4g}")
    print(f"{args.prefix}forward_mv = {bias * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ScanError, OSError, KeyError, ValueError) as error:
        print(f"stress scan failed: {error}", file=sys.stderr)
        sys.exit(1)
