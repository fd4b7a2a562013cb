"""SPICE subcircuits written from device lists and connection tables, never from geometry."""


class NetlistError(ValueError):
    pass


def _value(number, scale=""):
    return f"{number:.6g}{scale}"


# sky130A's models take um and nf; a rule file's netlist entry can say otherwise
STYLE = {"scale": "", "fingers": "nf"}


class Subckt:
    def __init__(self, name, ports, style=None):
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{name}: repeated port in {ports}")
        self.style = dict(STYLE, **(style or {}))
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.children = []
        self.names = set()

    def _add(self, name, line):
        if name in self.names:
            raise NetlistError(f"{self.name}: instance {name} appears twice")
        self.names.add(name)
        self.lines.append(line)

    def mos(self, name, model, drain, gate, source, body, w, l, fingers=1):
        """A kit transistor; w is per finger, in um."""
        if fingers < 1 or int(fingers) != fingers:
            raise NetlistError(f"{self.name}: {name} needs a whole number of fingers")
        scale = self.style["scale"]
        self._add(name, f"X{name} {drain} {gate} {source} {body} {model} "
                        f"w={_value(w * fingers, scale)} l={_value(l, scale)} "
                        f"{self.style['fingers']}={int(fingers)}")

    def resistor(self, name, model, a, b, body, w, l):
        scale = self.style["scale"]
        self._add(name, f"X{name} {a} {b} {body} {model} w={_value(w, scale)} l={_value(l, scale)}")

    def instance(self, name, child, nets):
        if len(nets) != len(child.ports):
            raise NetlistError(f"{self.name}: {name} gives {len(nets)} nets for {child.name}'s "
                               f"{len(child.ports)} ports")
        if child not in self.children:
            self.children.append(child)
        self._add(name, f"X{name} {' '.join(nets)} {child.name}")

    def text(self):
        body = [f".subckt {self.name} {' '.join(self.ports)}"] + self.lines + [f".ends {self.name}"]
        return "\n".join(body) + "\n"

    def deck(self):
        """This subcircuit after every child it uses, each once."""
        order = []

        def visit(subckt):
            for child in subckt.children:
                visit(child)
            if subckt not in order:
                order.append(subckt)
        visit(self)
        return "\n".join(item.text() for item in order)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(f"* {self.name}: schematic written by eucrest.netlist\n")
            handle.write(self.deck())
