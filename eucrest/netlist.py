"""SPICE subcircuits written from device lists and connection tables, never from geometry."""


class NetlistError(ValueError):
    pass


def _value(number, scale=""):
    return f"{number:.6g}{scale}"


# sky130A's models take um and nf; a rule file's netlist entry can say otherwise
STYLE = {"scale": "", "fingers": "nf"}


class Subckt:
    """One subcircuit, written in two forms from the same device list. The simulation form calls
    every kit device as a subcircuit (X), as the kits' ngspice models define them. The CDL form,
    which a KLayout LVS deck reads, writes transistors as M and resistors as R cards, and leaves
    out every device whose terminals all sit on one net."""

    def __init__(self, name, ports, style=None):
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{name}: repeated port in {ports}")
        self.style = dict(STYLE, **(style or {}))
        self.name = name
        self.ports = list(ports)
        self.items = []
        self.children = []
        self.names = set()

    def _add(self, kind, name, nets, model, params=""):
        if name in self.names:
            raise NetlistError(f"{self.name}: instance {name} appears twice")
        self.names.add(name)
        self.items.append((kind, name, list(nets), model, params))

    def mos(self, name, model, drain, gate, source, body, w, l, fingers=1):
        """A kit transistor; w is per finger, in um."""
        if fingers < 1 or int(fingers) != fingers:
            raise NetlistError(f"{self.name}: {name} needs a whole number of fingers")
        scale = self.style["scale"]
        self._add("M", name, [drain, gate, source, body], model,
                  f"w={_value(w * fingers, scale)} l={_value(l, scale)} "
                  f"{self.style['fingers']}={int(fingers)}")

    def resistor(self, name, model, a, b, body, w, l):
        scale = self.style["scale"]
        self._add("R", name, [a, b, body], model, f"w={_value(w, scale)} l={_value(l, scale)}")

    def instance(self, name, child, nets):
        if len(nets) != len(child.ports):
            raise NetlistError(f"{self.name}: {name} gives {len(nets)} nets for {child.name}'s "
                               f"{len(child.ports)} ports")
        if child not in self.children:
            self.children.append(child)
        self._add("X", name, nets, child.name)

    @property
    def lines(self):
        return [self._card(item, "X") for item in self.items]

    @staticmethod
    def _card(item, letter):
        kind, name, nets, model, params = item
        return " ".join([f"{letter}{name}", *nets, model, *([params] if params else [])])

    def cdl_lines(self):
        lines = []
        for item in self.items:
            kind, name, nets = item[:3]
            if kind != "X" and len(set(nets)) == 1:
                # KLayout's ihp-sg13g2 deck purges such devices from the layout netlist alone
                lines.append(f"* {name}: every terminal on {nets[0]}, left out")
                continue
            lines.append(self._card(item, kind))
        return lines

    def text(self, cdl=False):
        lines = self.cdl_lines() if cdl else self.lines
        body = [f".subckt {self.name} {' '.join(self.ports)}"] + lines + [f".ends {self.name}"]
        return "\n".join(body) + "\n"

    def deck(self, cdl=False):
        """This subcircuit after every child it uses, each once."""
        order = []

        def visit(subckt):
            for child in subckt.children:
                visit(child)
            if subckt not in order:
                order.append(subckt)
        visit(self)
        return "\n".join(item.text(cdl) for item in order)

    def write(self, path, cdl=False):
        form = "CDL for LVS" if cdl else "schematic"
        with open(path, "w") as handle:
            handle.write(f"* {self.name}: {form} written by eucrest.netlist\n")
            handle.write(self.deck(cdl))
