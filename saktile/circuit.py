from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float            # um, per finger
    l: float            # um
    dummy: bool = False
    drain_area: float = 0.0             # um2 of drawn diffusion, as the model's AD
    source_area: float = 0.0            # AS
    drain_perimeter: float = 0.0        # um, as PD
    source_perimeter: float = 0.0       # PS


@dataclass
class Passive:
    """A kit capacitor or resistor, its nodes in the model's order: a MiM's top plate, then its bottom plate;
    a poly resistor's two heads, then its body (the substrate under it)."""
    name: str
    model: str
    nodes: list
    w: float            # um: the plate's side, or the strip's width
    l: float            # um: the plate's other side, or the strip's length between its heads
    dummy: bool = False


@dataclass
class Row:
    """A row of fingers in diffusion order, dummies included, as drawn in one cell."""
    cell: str
    devices: list


@dataclass
class Member:
    """One member of a split group or of a mirror family. A member of a split group is a cell of its own, ringed
    and with end dummies of its own, possibly inside another sub-cell. A member of a family is part of the family's
    cell: cell names the family, name the member, and devices its devices in the family's rows."""
    cell: str
    role: str           # "reference" or "output"
    rows: list
    name: str = ""
    devices: list = field(default_factory=list)


@dataclass
class Group:
    """A matched group, drawn as its own GDS cell inside its own guard ring; or, split, a group whose members
    are cells of their own, and which has no rows."""
    name: str
    kind: str           # "n" or "p" devices
    ring: str           # "p" or "n" tap ring
    rows: list
    members: list = field(default_factory=list)


@dataclass
class Instance:
    """A placed subcircuit: nets lists the net on each of the cell's ports, in order."""
    name: str
    cell: "Circuit"
    nets: list


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    ring: str = ""      # "p" for a substrate tap ring, "n" for a well tap ring
    ring_net: str = ""  # the port that the ring is on
    groups: list = field(default_factory=list)
    passives: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def cells(self):
        """Every subcircuit below this one, each once, a cell after the cells it places."""
        found = {}

        def visit(circuit):
            for instance in circuit.instances:
                cell = instance.cell
                if cell.name in found:
                    if found[cell.name] is not cell:
                        raise ValueError(f"two different cells are named {cell.name}")
                    continue
                visit(cell)
                found[cell.name] = cell
        visit(self)
        return list(found.values())

    def gate_area_um2(self, dummies=False):
        own = sum(d.w * d.l for d in self.devices if dummies or not d.dummy)
        return own + sum(i.cell.gate_area_um2(dummies) for i in self.instances)

    def device_area_um2(self, dummies=False):
        """Gate area, MiM plate area and resistor body area together."""
        own = sum(d.w * d.l for d in self.devices if dummies or not d.dummy)
        own += sum(p.w * p.l for p in self.passives if dummies or not p.dummy)
        return own + sum(i.cell.device_area_um2(dummies) for i in self.instances)
