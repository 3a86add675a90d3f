import argparse
import re
import sys

# Magic writes every finger as its own device. The whole-circuit benches pay for each device at
# every time step, so parallel fingers of one transistor become one device of the summed width with
# nf fingers, as the schematic draws it. The kit's mismatch scales with 1/sqrt(w l), so one device of
# the summed width draws the same spread as the mean of its fingers.
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.strip()))
    return lines


def parse_device(number, line):
    words = line.split()
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        match = NUMBER.match(value)
        if not match:
            raise NetlistError(f"line {number}: unparsed parameter {word}")
        mantissa, suffix = match.groups()
        values[key.lower()] = float(mantissa) * SCALE[suffix.lower()] if suffix else float(mantissa)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
        raise NetlistError(f"line {number}: {name} is already merged")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": values}


def merge(devices):
    """Parallel fingers of equal w and l with the same gate, bulk and pair of diffusion nets."""
    groups = {}
    for device in devices:
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])), device["values"]["w"],
               device["values"]["l"])
        groups.setdefault(key, []).append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        areas = dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            values = finger["values"]
            same = finger["drain"] == first["drain"]
            areas["ad"] += values.get("ad" if same else "as", 0.0)
            areas["as"] += values.get("as" if same else "ad", 0.0)
            areas["pd"] += values.get("pd" if same else "ps", 0.0)
            areas["ps"] += values.get("ps" if same else "pd", 0.0)
        merged.append({**first, "fingers": len(fingers),
                       "width": first["values"]["w"] * len(fingers), "areas": areas})
    return merged


def device_line(index, device):
    areas = " ".join(f"{key}={device['areas'][key]:.6g}" for key in AREAS)
    return (f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} w={device['width']:.6g} l={device['values']['l']:.6g} "
            f"nf={device['fingers']} {areas}")


def merge_netlist(text):
    header, devices, body = [], [], []
    subckts = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckts += 1
            header.append(line)
        elif words[0][0] in "xX" and any(TRANSISTOR.match(word) for word in words):
            if len(words) < 6 or not TRANSISTOR.match(words[5]):
                raise NetlistError(f"line {number}: a transistor needs four nets before its model")
            devices.append(parse_device(number, line))
        elif words[0][0] in "*":
            continue
        else:
            body.append(line)
    if subckts != 1 or not body or body[-1].split()[0].lower() != ".ends":
        raise NetlistError("expected exactly one flat .subckt with its .ends")
    if not devices:
        raise NetlistError("the netlist holds no transistor")
    merged = merge(devices)
    lines = header + [device_line(index, device) for index, device in enumerate(merged)]
    lines += body
    return "\n".join(lines) + "\n", len(devices), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="join the parallel fingers of a flat extraction")
    parser.add_argument("flat")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.flat) as handle:
            text, fingers, devices = merge_netlist(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.flat}: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write(f"* {args.merged}: written by python/merge_fingers.py from {args.flat}\n")
        handle.write(text)
    print(f"{args.merged}: {fingers} fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
