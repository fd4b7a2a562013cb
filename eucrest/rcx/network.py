"""DC solution of one net's resistor network with currents injected at its terminals."""

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve


class NetworkError(ValueError):
    pass


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        root = self.parent.setdefault(item, item)
        while self.parent[root] != root:
            root = self.parent[root]
        while item != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra
        return ra


def components(nodes, resistors):
    """Groups of nodes that the resistors join."""
    union = UnionFind()
    for node in nodes:
        union.find(node)
    for a, b, _ in resistors:
        union.union(a, b)
    groups = {}
    for node in nodes:
        groups.setdefault(union.find(node), []).append(node)
    return list(groups.values())


def solve(nodes, resistors, injections, reference, net="net"):
    """Node voltages against the reference node, with each injection a current into its node.

    The reference node takes whatever current the injections leave over.
    """
    nodes = list(dict.fromkeys(nodes))
    if reference not in nodes:
        raise NetworkError(f"{net}: reference node {reference} is not in the network")
    for node in injections:
        if node not in nodes:
            raise NetworkError(f"{net}: current injected at {node}, which is not in the network")
    groups = components(nodes, resistors)
    if len(groups) > 1:
        apart = sorted(min(group) for group in groups)
        raise NetworkError(f"{net}: its resistors leave {len(groups)} separate parts (first nodes {apart[:4]})")

    index = {node: row for row, node in enumerate(nodes)}
    count = len(nodes)
    if count == 1:
        return {reference: 0.0}
    rows, columns, values = [], [], []
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise NetworkError(f"{net}: resistor {a} {b} of {ohm} Ohm")
        g = 1.0 / ohm
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, columns)), shape=(count, count)).tocsr()
    keep = np.array([row for row in range(count) if row != index[reference]])
    current = np.zeros(count)
    for node, value in injections.items():
        current[index[node]] += value
    voltage = np.zeros(count)
    voltage[keep] = spsolve(matrix[keep][:, keep].tocsc(), current[keep])
    if not np.all(np.isfinite(voltage)):
        raise NetworkError(f"{net}: the network could not be solved")
    return {node: float(voltage[index[node]]) for node in nodes}
