"""Guard rings: one closed tap ring with contacts and first metal all round."""
from eucrest.primitives.strips import tied_device


def guardring(kit, kind="p", w=1.0, l=0.15, fingers=2, name="guardring"):
    """A p+ ring in substrate (port vss) around an n transistor, or an n+ ring in n-well (port vdd)
    around a p transistor."""
    if kind not in ("p", "n"):
        raise ValueError(f"guardring kind must be p or n, not {kind!r}")
    return tied_device(kit, 0, kind, w, l, fingers, name, ring=True)
