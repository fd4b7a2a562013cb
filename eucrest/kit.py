"""Kit loading: layer numbers, device names and layout rules from eucrest/kits/NAME.yaml."""
from dataclasses import dataclass, field
from pathlib import Path
import math

import yaml

KITS = ("sky130A", "ihp-sg13g2")
KIT_DIR = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


@dataclass
class Kit:
    name: str
    grid: float
    layers: dict
    devices: dict
    rules: dict = field(default_factory=dict)
    use: dict = field(default_factory=dict)       # drawing quantity -> the kit's rule name(s)
    roles: dict = field(default_factory=dict)     # drawing layer -> the kit's layer name, or None
    netlist: dict = field(default_factory=dict)

    def rule(self, name):
        """A rule by the kit's own name, or a drawing quantity that the rule file maps to rules
        (the largest of a list)."""
        if name in self.use:
            names = self.use[name]
            if isinstance(names, (int, float)) and not isinstance(names, bool):
                return float(names)
            names = names if isinstance(names, list) else [names]
            return max(self.rule(item) for item in names)
        if name not in self.rules:
            raise KitError(f"{self.name}: rule {name} is not in the rule file")
        return self.rules[name]

    def rule_name(self, name):
        names = self.use.get(name, name)
        return " / ".join(names) if isinstance(names, list) else names

    def nm(self, name):
        """A rule in database units (1 nm), rounded up to the grid."""
        step = round(self.grid * 1000)
        value = self.rule(name) * 1000
        return int(math.ceil(round(value, 6) / step) * step)

    def has(self, layer):
        """True where the kit draws this layer; sg13g2, for one, has no local interconnect."""
        mapped = self.roles.get(layer, layer)
        return mapped is not None and mapped in self.layers

    def layer(self, name):
        mapped = self.roles.get(name, name)
        if mapped is None:
            return None
        if mapped not in self.layers:
            raise KitError(f"{self.name}: layer {mapped} is not in the rule file")
        return tuple(self.layers[mapped])


def _number(kit, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{kit}: rule {key} is not a number ({value!r})")
    return float(value)


def parse(name, text, required=()):
    data = yaml.safe_load(text)
    if not isinstance(data, dict):
        raise KitError(f"{name}: the rule file is not a mapping")
    for key in ("grid", "layers", "devices", "rules"):
        if key not in data:
            raise KitError(f"{name}: rule file has no {key}")
    rules = data["rules"]
    if not isinstance(rules, dict):
        raise KitError(f"{name}: rules is not a mapping")
    for key in required:
        if key not in rules:
            raise KitError(f"{name}: rule {key} is missing")
    checked = {key: _number(name, key, value) for key, value in rules.items()}
    layers = {}
    for key, value in data["layers"].items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in value)):
            raise KitError(f"{name}: layer {key} is not a [layer, datatype] pair")
        layers[key] = value
    grid = _number(name, "grid", data["grid"])
    use = data.get("use") or {}
    roles = data.get("roles") or {}
    if not isinstance(use, dict) or not isinstance(roles, dict):
        raise KitError(f"{name}: use and roles must be mappings")
    kit = Kit(name=name, grid=grid, layers=layers, devices=dict(data["devices"]), rules=checked,
              use=use, roles=roles, netlist=dict(data.get("netlist") or {}))
    for quantity in use:
        kit.rule(quantity)
    for role, layer in roles.items():
        if layer is not None and layer not in layers:
            raise KitError(f"{name}: role {role} names layer {layer}, which is not in the rule file")
    return kit


REQUIRED = {
    "sky130A": (
        "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.10", "poly.1a", "poly.2",
        "poly.7", "poly.8", "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a",
        "licon.11", "li.1", "li.3", "li.5", "ct.1", "ct.2", "m1.1", "m1.2", "m1.4", "m1.5",
        "via.1a", "via.2", "via.4a", "via.5a", "m2.1", "m2.2", "m2.4", "m2.5", "nsd.5a", "psd.5a",
    ),
    "ihp-sg13g2": (),
}


def load(name, path=None):
    """Load a kit by name; only the kits of KITS exist."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: accepted kits are {', '.join(KITS)}")
    path = Path(path) if path else KIT_DIR / f"{name}.yaml"
    if not path.exists():
        raise KitError(f"{name}: no rule file at {path}")
    return parse(name, path.read_text(), REQUIRED.get(name, ()))
