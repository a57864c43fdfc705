import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "amplifier.toml"
MOS = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$", re.IGNORECASE)
PINS = ["inp", "inn", "outp", "outn", "vocm", "vdd", "vss"]
PROBE = "probe_load"        # the node that the moved gates are put on

# The load side of each common-mode loop: the devices of the design file whose gates the control net drives, past
# the diode that sets it
LOOPS = {"cm1": ["mn_trim"], "cm2": ["mp_load"]}


class SpliceError(Exception):
    pass


# NETLIST

def cards(text):
    """The netlist's lines with continuations joined, comments and blank lines dropped, as (number, text)."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise SpliceError(f"line {number}: a continuation opens the netlist")
            out[-1] = (out[-1][0], f"{out[-1][1]} {stripped[1:].strip()}")
            continue
        out.append((number, stripped.split(";")[0].split("$ ")[0].strip()))
    return out


def subcircuits(text):
    """Every .subckt of the netlist as name: (ports, [(number, card)])."""
    found, current = {}, None
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpliceError(f"line {number}: .subckt {words[1]} opens inside .subckt {current}")
            if len(words) < 2:
                raise SpliceError(f"line {number}: .subckt without a name")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SpliceError(f"line {number}: .ends outside any .subckt")
            current = None
        elif current is not None:
            found[current][1].append((number, card))
        elif not keyword.startswith("."):
            raise SpliceError(f"line {number}: an element outside any .subckt: {card!r}")
    if current is not None:
        raise SpliceError(f".subckt {current} has no .ends")
    return found


def nodes_of(card):
    """The nodes of an element card and the rest of its words; an X card's subcircuit is the last word before its
    parameters."""
    words = card.split()
    kind = words[0][0].upper()
    if kind in "RCLDVI":
        if len(words) < 4:
            raise SpliceError(f"{words[0]}: too few words for its nodes and value")
        return words[1:3], words[3:]
    if kind == "M":
        if len(words) < 6:
            raise SpliceError(f"{words[0]}: too few words for a MOS")
        return words[1:5], words[5:]
    if kind == "X":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise SpliceError(f"{words[0]}: no nodes and subcircuit")
        return plain[:-1], [plain[-1]] + [w for w in words[1:] if "=" in w]
    raise SpliceError(f"{words[0]}: an element that the splice does not know")


def flatten(text, top="amplifier", pins=PINS):
    """The top subcircuit's leaf elements with every subcircuit of the file expanded, each as (name, nodes, rest);
    the top's ports become the bench nets pins, and inner nets take their path, as xstage1_foldp."""
    defined = subcircuits(text)
    if top not in defined:
        raise SpliceError(f"the netlist has no .subckt {top}")
    ports, _ = defined[top]
    if len(ports) != len(pins):
        raise SpliceError(f".subckt {top} has {len(ports)} ports, the bench {len(pins)}")
    leaves = []

    def expand(name, nets, path, depth):
        if depth > 20:
            raise SpliceError(f"subcircuits nest too deep at {path}")
        sub_ports, body = defined[name]
        for number, card in body:
            element, *_ = card.split()
            nodes, rest = nodes_of(card)

            def net(node):
                if node in nets:
                    return nets[node]
                if node in ("0", "gnd"):
                    return "0"
                # a piece of a port net in an RC netlist stays a piece of the net that the port is on
                port, _, piece = node.partition("__")
                if piece and port in nets and nets[port] != "0":
                    return f"{nets[port]}__{path}{piece}"
                return f"{path}{node}"

            mapped = [net(node) for node in nodes]
            if element[0].upper() == "X" and rest[0] in defined:
                child_ports = defined[rest[0]][0]
                if len(child_ports) != len(mapped):
                    raise SpliceError(f"line {number}: {element} gives {len(mapped)} nets to {rest[0]}, which has "
                                      f"{len(child_ports)} ports")
                expand(rest[0], dict(zip(child_ports, mapped)), f"{path}{element.lower()}_", depth + 1)
            else:
                leaves.append((f"{element[0]}{path}{element[1:]}", mapped, rest))

    expand(top, dict(zip(ports, pins)), "", 0)
    return leaves


def on_net(node, net):
    """Whether a node is the net or one of its pieces (NET__1 and so on, as RC extraction names them)."""
    return node == net or node.startswith(f"{net}__")


def splice(leaves, net, fingers):
    """Moves the gate of every MOS finger whose gate is on the control net and whose drain and source are not (the
    load side, past the diode that sets the net) to PROBE. Fails unless exactly fingers gates move."""
    if not any(on_net(node, net) for _, nodes, _ in leaves for node in nodes):
        raise SpliceError(f"the netlist has no net {net}")
    moved, out = 0, []
    for name, nodes, rest in leaves:
        is_mos = len(nodes) == 4 and bool(rest) and MOS.search(rest[0])
        if is_mos and on_net(nodes[1], net) and not on_net(nodes[0], net) and not on_net(nodes[2], net):
            nodes = [nodes[0], PROBE, nodes[2], nodes[3]]
            moved += 1
        out.append((name, nodes, rest))
    if moved != fingers:
        raise SpliceError(f"{moved} gate fingers on the load side of {net}, where the design file gives {fingers}")
    return out


def load_side_fingers(net, design=DESIGN):
    mos = tomllib.loads(pathlib.Path(design).read_text())["mos"]
    return sum(2 * mos[name]["units"] * mos[name]["copies"] for name in LOOPS[net])


def write_elements(leaves):
    return "\n".join(" ".join([name] + nodes + rest) for name, nodes, rest in leaves) + "\n"


# PROBE: Tian's double injection at the break, a voltage source from the control net (the driver's side) to the
# moved gates, and a current source into the control net. Each AC run keeps one of them.

def probe_cards(driver, load):
    return [f"Vprobe {driver} {load} dc 0 ac 0", f"Iprobe 0 {driver} dc 0 ac 0"]


def probe_control(driver, start=1, stop=1e9, points=20):
    sweep = f"ac dec {points} {start:g} {stop:g}"
    return [
        "alter @vprobe[acmag] = 1", "alter @iprobe[acmag] = 0", sweep,
        f"wrdata probe_voltage.txt v({driver}) i(vprobe)",
        "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", sweep,
        f"wrdata probe_current.txt v({driver}) i(vprobe)",
    ]


def read_run(path):
    """Frequency and the complex node voltage and source current of one AC run written by wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpliceError(f"{path.name}: the AC run wrote nothing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            continue                         # a header line
        if len(numbers) != 6:
            raise SpliceError(f"{path.name}: a row of {len(numbers)} numbers, not 6")
        f, vr, vi, _, ir, ii = numbers
        rows.append((f, complex(vr, vi), complex(ir, ii)))
    if len(rows) < 2:
        raise SpliceError(f"{path.name}: {len(rows)} frequency points")
    return rows


def loop_gain(voltage_run, current_run):
    """Tian's loop gain at each frequency: T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where v is the driver
    node's voltage and i the current through the voltage source, 1 in the voltage injection and 2 in the current
    injection. A positive T at low frequency is negative feedback."""
    if len(voltage_run) != len(current_run):
        raise SpliceError("the two AC runs have unequal frequency points")
    out = []
    for (f1, v1, i1), (f2, v2, i2) in zip(voltage_run, current_run):
        if not math.isclose(f1, f2, rel_tol=1e-9):
            raise SpliceError(f"the two AC runs differ in frequency at {f1:g} and {f2:g} Hz")
        e = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        out.append((f1, -1 / (1 - 1 / e)))
    return out


def margin(gain):
    """gain_db at the lowest frequency and the phase margin at the first crossing of unity, interpolated in log f."""
    f0, t0 = gain[0]
    if abs(t0) <= 1:
        raise SpliceError(f"the loop gain is {abs(t0):.3g} at {f0:g} Hz, no more than 1, so it has no crossing")
    if t0.real <= 0:
        raise SpliceError(f"the loop gain at {f0:g} Hz is {t0:.3g}, not positive, so the loop is not negative")
    phases = unwrap([cmath.phase(t) for _, t in gain])
    for k in range(1, len(gain)):
        (fa, ta), (fb, tb) = gain[k - 1], gain[k]
        if abs(ta) > 1 >= abs(tb):
            w = math.log(abs(ta)) / (math.log(abs(ta)) - math.log(abs(tb)))
            phase = phases[k - 1] + w * (phases[k] - phases[k - 1])
            crossing = math.exp(math.log(fa) + w * (math.log(fb) - math.log(fa)))
            return 20 * math.log10(abs(t0)), 180 + math.degrees(phase), crossing
    raise SpliceError(f"the loop gain stays above 1 up to {gain[-1][0]:g} Hz")


def unwrap(phases):
    out = [phases[0]]
    for p in phases[1:]:
        step = p - out[-1]
        out.append(p - 2 * math.pi * round(step / (2 * math.pi)))
    return out


# BENCH

def deck(header, elements, net, vdd):
    """The ac bench's circuit with the spliced amplifier in place, and the probe at the break."""
    return "\n".join([
        f"* cmloop: the {net} common-mode loop's gain by double injection", f'.include "{header}"',
        f".param vdd={vdd}", ".param vicm=1.0", ".include spliced.spice",
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vocm vocm 0 {vdd/2}",
        "Cloadp outp 0 2p", "Cloadn outn 0 2p",
        "* DC SERVO, as in the ac bench",
        "Eout outd 0 outp outn 1", "Rservo outd servo 1G", "Cservo servo 0 1",
        "Einp inp 0 vol='vicm - v(servo)/2'", "Einn inn 0 vol='vicm + v(servo)/2'",
        *probe_cards(net, PROBE),
        ".control", "op", "let vod_mv = (v(outp) - v(outn)) * 1000", "print vod_mv",
        *probe_control(net), ".endc", ".end", ""])


def run(net):
    env = os.environ
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            raise SpliceError(f"{key} is not set")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    leaves = splice(flatten(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()), net, load_side_fingers(net))
    (folder / "spliced.spice").write_text(write_elements(leaves))
    (folder / "cmloop.sp").write_text(deck(env["SIGNOFF_HEADER"], leaves, net, env["SIGNOFF_VDD"]))
    done = subprocess.run(["ngspice", "-b", "cmloop.sp"], cwd=folder, capture_output=True, text=True,
                          env=env | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "cmloop.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise SpliceError(f"ngspice failed; see {folder / 'cmloop.log'}")
    vod = re.search(r"(?m)^vod_mv = (\S+)$", log)
    if not vod:
        raise SpliceError("the operating point printed no vod_mv")
    gain_db, pm_deg, crossing = margin(loop_gain(read_run(folder / "probe_voltage.txt"),
                                                 read_run(folder / "probe_current.txt")))
    return {"pm_deg": pm_deg, "gain_db": gain_db, "crossing_mhz": crossing / 1e6, "vod_mv": float(vod[1])}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in LOOPS:
        print(f"usage: python3 benches/amplifier/cmloop.py {'|'.join(LOOPS)}", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except (OSError, SpliceError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
