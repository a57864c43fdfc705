"""The amplifier's schematic netlist with sub-cells replaced by their extracted netlists."""

import argparse
import pathlib
import re
import sys

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")
ELEMENT_WORDS = {"R": 4, "C": 4, "X": 3, "M": 6, "D": 4}   # at least: name, nodes, value or model


class StitchError(Exception):
    pass


# NETLIST BLOCKS

def net_of(node):
    """The net that a node is on: NET for NET and for its pieces NET__*."""
    return node.split("__")[0]


def node_count(words):
    """How many of an element card's words after its name are nodes: 2 for R, C and D, 4 for M, and all but the last
    word that is no parameter for X; None for any other element."""
    kind = words[0][0].upper()
    if kind == "X":
        return len([w for w in words[1:] if "=" not in w]) - 1
    return {"R": 2, "C": 2, "D": 2, "M": 4}.get(kind)


def blocks(text, source):
    """The file as a list of pieces: ("text", lines) between subcircuits and ("subckt", name, ports, lines) for each
    .subckt through its .ends, continuation lines kept with their card."""
    pieces, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise StitchError(f"{source} line {number}: .subckt opens inside .subckt {current[1]}")
            if len(words) < 2:
                raise StitchError(f"{source} line {number}: .subckt without a name")
            current = ["subckt", words[1], [w for w in words[2:] if "=" not in w], [line]]
        elif keyword == ".ends":
            if current is None:
                raise StitchError(f"{source} line {number}: .ends outside any .subckt")
            current[3].append(line)
            pieces.append(tuple(current))
            current = None
        elif current is not None:
            current[3].append(line)
        else:
            if pieces and pieces[-1][0] == "text":
                pieces[-1][1].append(line)
            else:
                pieces.append(("text", [line]))
    if current is not None:
        raise StitchError(f"{source}: .subckt {current[1]} has no .ends")
    return pieces


def check_cards(name, lines, source):
    """Every line of an extracted subcircuit is a comment, a continuation or an element with its words; an R or C
    has a number for its value."""
    for number, line in enumerate(lines[1:-1], 2):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        kind = words[0][0].upper()
        if kind not in ELEMENT_WORDS:
            raise StitchError(f"{source}: .subckt {name}, card {number}: an element that the stitch does not know: "
                              f"{line.strip()!r}")
        if len(words) < ELEMENT_WORDS[kind]:
            raise StitchError(f"{source}: .subckt {name}, card {number}: too few words for {words[0]}")
        if kind in "RC" and not NUMBER.match(words[3]):
            raise StitchError(f"{source}: .subckt {name}, card {number}: {words[3]!r} is not a value")


def extracted_subckt(name, text, source):
    """The one .subckt of an extracted netlist, as (ports, lines)."""
    found = [piece for piece in blocks(text, source) if piece[0] == "subckt"]
    if [piece[1] for piece in found] != [name]:
        raise StitchError(f"{source}: holds subcircuits {[p[1] for p in found]}, not the one {name}")
    _, _, ports, lines = found[0]
    check_cards(name, lines, source)
    return ports, lines


# STITCH

def stitch(schematic, extracted, title):
    """The schematic netlist's text with each subcircuit named in extracted (name: (text, source)) replaced by the
    extracted one. Each must be defined in the schematic with the same ports in the same order."""
    pieces = blocks(schematic, "schematic")
    defined = {piece[1]: piece[2] for piece in pieces if piece[0] == "subckt"}
    for name in extracted:
        if name not in defined:
            raise StitchError(f"the schematic has no .subckt {name}")
    out = [f"* {title}"]
    for piece in pieces:
        if piece[0] == "text":
            out += [line for line in piece[1] if not line.startswith("* Generated")]
            continue
        _, name, ports, lines = piece
        if name in extracted:
            text, source = extracted[name]
            new_ports, new_lines = extracted_subckt(name, text, source)
            if new_ports != ports:
                raise StitchError(f"{source}: .subckt {name} has ports {' '.join(new_ports)}, the schematic "
                                  f"{' '.join(ports)}")
            lines = new_lines
        out += lines
    return "\n".join(out) + "\n"


# NETS WITHOUT RESISTANCE

def short_nets(text, nets):
    """An RC netlist with every resistor on the given nets dropped and their pieces (NET__*) joined on NET, the
    capacitors and devices kept. Fails where a resistor joins two nets."""
    nets = set(nets)
    out, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        kind = words[0][0].upper()
        if kind == "R" and len(words) >= 4:
            a, b = net_of(words[1]), net_of(words[2])
            if a != b:
                raise StitchError(f"{words[0]} joins two nets, {words[1]} and {words[2]}")
            if a in nets:
                dropped += 1
                continue
        if kind in ELEMENT_WORDS:
            count = node_count(words)
            nodes = [net_of(w) if net_of(w) in nets else w for w in words[1:1 + count]]
            if kind == "C" and nodes[0] == nodes[1]:
                continue
            words = [words[0]] + nodes + words[1 + count:]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saktile.stitch")
    parser.add_argument("--schematic", required=True, type=pathlib.Path)
    parser.add_argument("--extracted", required=True, type=pathlib.Path, help="folder of CELL.spice")
    parser.add_argument("--cells", required=True, help="sub-cells to replace, comma-separated")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        extracted = {}
        for name in args.cells.split(","):
            path = args.extracted / f"{name}.spice"
            if not path.is_file():
                raise StitchError(f"{path}: no extracted netlist of sub-cell {name}")
            extracted[name] = (path.read_text(), str(path))
        text = stitch(args.schematic.read_text(), extracted,
                      f"Written by saktile.stitch (make stitched): {args.schematic} with {args.cells} from "
                      f"{args.extracted}; a build file, never committed")
    except (OSError, StitchError) as error:
        print(f"stitch: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"stitch: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
