import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stress_scan import ScanError, flatten  # noqa: E402

BLOCKS = ("xdut.xopen.xota", "xdut.xopen.xcmfb", "xdut.xopen.xbias")
# clock phases, and the boosted gate of a bootstrapped switch
SWITCH_GATES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "phpw", "g")
PARAMETERS = ("vds", "vdsat")


class HeadroomError(ValueError):
    pass


# SHOW LISTING

def read_show(text):
    """ngspice `show` listing written under `set altshow`: {instance: {parameter: value}}."""
    devices = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not line[0].isspace():
            if not line.rstrip().endswith(":"):
                raise HeadroomError(f"line {number}: expected an instance name, read {line!r}")
            current = line.rstrip()[:-1].strip().lower()
            if current in devices:
                raise HeadroomError(f"line {number}: {current} listed twice")
            devices[current] = {}
            continue
        if current is None:
            raise HeadroomError(f"line {number}: parameter before any instance")
        key, separator, value = line.partition("=")
        words = line.split()
        if separator:
            name, value = key.strip().lower(), value.strip()
        elif len(words) == 2:
            name, value = words[0].lower(), words[1]
        else:
            raise HeadroomError(f"line {number}: unparsed line {line!r}")
        if name in PARAMETERS:
            try:
                number_value = float(value)
            except ValueError:
                raise HeadroomError(f"line {number}: {name} of {current} is {value!r}") from None
            if not math.isfinite(number_value):
                raise HeadroomError(f"line {number}: {name} of {current} is {value}")
            devices[current][name] = number_value
    if not devices:
        raise HeadroomError("the show listing holds no device")
    return devices


# ROLES

def role(path, kind, terminals, blocks, switch_gates):
    """Why a device is left out, or None when its role needs saturation."""
    if kind not in ("nfet", "pfet"):
        return "not a fet"
    if not any(path.startswith(block + ".") for block in blocks):
        return "outside the judged blocks"
    gate = terminals["g"]
    if gate == terminals["d"] == terminals["s"]:
        return "dummy"
    if gate.rsplit(".", 1)[-1] in switch_gates:
        return "switch"
    # the extraction names either end of the channel as the drain
    if gate in (terminals["d"], terminals["s"]):
        return "diode"
    return None


def judge(devices, show, blocks=BLOCKS, switch_gates=SWITCH_GATES):
    """Every device whose role needs saturation, with its margin: [(margin, path, vds, vdsat)]."""
    judged = []
    excluded = []
    for path, kind, model, terminals in devices:
        reason = role(path, kind, terminals, blocks, switch_gates)
        if reason is not None:
            if reason in ("switch", "diode", "dummy"):
                excluded.append((path, reason))
            continue
        name = f"m.{path}.m{model}"
        if name not in show:
            raise HeadroomError(f"{path} is not in the show listing (looked for {name})")
        parameters = show[name]
        missing = [key for key in PARAMETERS if key not in parameters]
        if missing:
            raise HeadroomError(f"{path}: the show listing has no {', '.join(missing)}")
        # show gives both in the device's own polarity, so a pfet's vds is its Vsd. An extracted
        # finger may have its drain and source the other way round, and then reads a negative vds.
        margin = abs(parameters["vds"]) - parameters["vdsat"]
        judged.append((margin, path, parameters["vds"], parameters["vdsat"]))
    for block in blocks:
        if not any(path.startswith(block + ".") for path, _, _, _ in devices):
            raise HeadroomError(f"no device of {block} in the netlist")
    if not judged:
        raise HeadroomError("no device to judge")
    return sorted(judged), excluded


def main(argv=None):
    parser = argparse.ArgumentParser(description="smallest saturation margin of the biased devices")
    parser.add_argument("show", help="show listing of every fet, written under set altshow")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--block", action="append", help="instance path to judge (repeat)")
    args = parser.parse_args(argv)

    text = "\n".join(open(os.path.join(args.dir, path)).read() for path in args.netlists)
    devices = flatten(text)
    with open(os.path.join(args.dir, args.show)) as handle:
        show = read_show(handle.read())
    blocks = tuple(block.lower() for block in args.block) if args.block else BLOCKS
    judged, excluded = judge(devices, show, blocks)

    for margin, path, vds, vdsat in judged:
        print(f"judged {path}: vds {vds * 1e3:.1f} mV, vdsat {vdsat * 1e3:.1f} mV, "
              f"margin {margin * 1e3:.1f} mV")
    for path, reason in excluded:
        print(f"left out {path}: {reason}")
    for block in blocks:
        count = sum(path.startswith(block + ".") for _, path, _, _ in judged)
        print(f"judged in {block}: {count}")
    margin, path, _, _ = judged[0]
    print(f"worst device: {path}")
    print(f"margin_mv = {margin * 1e3:.4g}")
    print(f"devices = {len(judged)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, ScanError, OSError, KeyError) as error:
        print(f"headroom failed: {error}", file=sys.stderr)
        sys.exit(1)
