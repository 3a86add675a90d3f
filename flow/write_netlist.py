import argparse
import re
import sys
from pathlib import Path

TOP = "kea_hold_ctrl"
ROUTED = "kea_hold_ctrl_routed"
# wrapper port: port of the routed netlist
PORTS = {"VDD": "VDD", "VSS": "VSS", "CLK": "clk", "RST_N": "rst_n", "TEST_TRACK": "test_track",
         "TRK": "trk", "READY": "ready"}


class NetlistError(Exception):
    pass


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    result = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise NetlistError("continuation line before any card")
            result[-1] += " " + stripped[1:].strip()
        else:
            result.append(stripped)
    return result


def kit_cells(text):
    """Each .subckt block of the kit's cell library, verbatim, by cell name."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = [line]
        elif name is not None:
            cells[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return cells


# The kit's cell netlists give no junction areas, which ngspice then takes as zero. Each
# transistor gets the estimate that the xschem symbols use: 0.29 um of diffusion beside the gate.
DEVICE = re.compile(r"\bsky130_fd_pr__[np]fet_\w+")
WIDTH = re.compile(r"\bw=([0-9.eE+-]+?)(u?)(?=\s|$)", re.IGNORECASE)


def with_junctions(line):
    if not DEVICE.search(line) or re.search(r"\bad=", line, re.IGNORECASE):
        return line
    match = WIDTH.search(line)
    if not match:
        raise NetlistError(f"transistor without a width: {line.strip()}")
    width = float(match.group(1)) * (1e-6 if match.group(2) else 1.0)
    area = f"{width * 0.29:.6g}"
    perimeter = f"{2 * (width + 0.29):.6g}"
    return f"{line.rstrip()} ad={area} as={area} pd={perimeter} ps={perimeter}"


# Plain names, so that a deck can probe inner nets without escapes
def plain(name):
    return re.sub(r"[\[\]$]", "_", name.replace("\\", ""))


def routed_subckt(cdl_text):
    """The routed cell as ngspice reads it, its ports and the kit cells that it uses."""
    lines = cards(cdl_text)
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or headers[0].split()[1] != TOP:
        raise NetlistError(f"expected one .SUBCKT {TOP} in the CDL, found {len(headers)}")
    ports = headers[0].split()[2:]
    if sorted(ports) != sorted(PORTS.values()):
        raise NetlistError(f"ports of {TOP} are {ports}, expected {sorted(PORTS.values())}")

    names = {}
    body = []
    masters = []
    for line in lines[lines.index(headers[0]) + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 3:
            raise NetlistError(f"unexpected card in the CDL: {line}")
        mapped = [plain(word) for word in words[:-1]]
        for original, new in zip(words[:-1], mapped):
            if names.setdefault(new, original) != original:
                raise NetlistError(f"{original} and {names[new]} both become {new}")
        mapped[0] = "X" + mapped[0][1:]
        body.append(" ".join(mapped + [words[-1]]))
        masters.append(words[-1])
    else:
        raise NetlistError(f"no .ENDS after .SUBCKT {TOP}")
    return ports, body, masters


def write_netlist(cdl_text, kit_text):
    ports, body, masters = routed_subckt(cdl_text)
    library = kit_cells(kit_text)
    missing = sorted(set(masters) - set(library))
    if missing:
        raise NetlistError(f"cells missing from the kit's netlist: {' '.join(missing)}")
    by_port = {routed: outer for outer, routed in PORTS.items()}

    text = [f"* {TOP}: the routed controller of the stock OpenROAD flow, with the kit's cells.",
            "* Written by flow/run_flow.sh from OpenROAD's write_cdl. Build output, not a source.",
            "",
            f".subckt {TOP} {' '.join(PORTS)}",
            f"xrouted {' '.join(by_port[port] for port in ports)} {ROUTED}",
            f".ends {TOP}",
            "",
            f".subckt {ROUTED} {' '.join(ports)}"]
    text += body
    text += [f".ends {ROUTED}", ""]
    for master in sorted(set(masters)):
        text += [with_junctions(line) for line in library[master]] + [""]
    return "\n".join(text), masters


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE netlist of the routed controller")
    parser.add_argument("cdl", help="write_cdl output of the routed design")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text, masters = write_netlist(Path(args.cdl).read_text(), Path(args.kit).read_text())
    except (OSError, NetlistError) as error:
        print(f"write_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    taps = sum(1 for master in masters if "tapvpwrvgnd" in master)
    print(f"{args.output}: {len(masters)} cells ({taps} well taps) of {len(set(masters))} kinds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
