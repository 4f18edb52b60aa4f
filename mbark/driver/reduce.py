# ---------------------------------------------------------------------------
# reduce.py  Magic's wire resistance, reduced to the terminals of merged devices
# ---------------------------------------------------------------------------
#
# In an extraction with wire resistance every finger terminal is its own
# node of its net's resistor network (Magic names them NET__suffix). Once
# the fingers are merged, each merged terminal is one node: all its fingers'
# nodes become one. The network of each net is reduced onto those terminal
# groups for currents spread evenly over each group's nodes (the fingers of
# a merged device carry equal currents) and the mean voltage of each group,
# and written as one resistor between each pair of groups. A capacitor on an
# inner node is shared among the groups by the node's DC weights to them
# with the groups' nodes shorted, which sum to one.

import numpy as np

TINY = 1e-12              # S, below which a reduced conductance is left out
SHARE = 1e-4              # least share of a capacitor that is written


class ReduceError(ValueError):
    """The resistor network cannot be reduced as read."""


def base(node):
    """The net of a node of Magic's resistor network."""
    return node.split("__")[0]


class Groups:
    """Union of nodes that are taken as one: the fingers' nodes of one merged
    terminal, and each other device terminal or port node."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, nodes):
        nodes = list(nodes)
        first = self.find(nodes[0])
        for node in nodes[1:]:
            root = self.find(node)
            if root != first:
                if base(root) != base(first):
                    raise ReduceError(f"nodes {first} and {root} of different nets "
                                      "would be one terminal")
                self.parent[root] = first


def reduce(terminals, ports, resistors, capacitors):
    """Reduced wiring of an extraction with wire resistance.

    terminals: lists of nodes that each make one terminal (a merged device's
    fingers on one pin, or one pin of a kept device). Returns (node map of
    every terminal node to its written node, resistors, capacitors), the
    last two as (name, a, b, value).
    """
    groups = Groups()
    for nodes in terminals:
        groups.join(nodes)
    for port in ports:
        groups.find(port)
    wired = [(name, a, b, ohms) for name, a, b, ohms in resistors
             if base(a) == base(b) and a != b]
    kept = [(name, a, b, ohms) for name, a, b, ohms in resistors
            if base(a) != base(b)]
    for _, a, b, ohms in wired:
        if ohms <= 0:
            raise ReduceError(f"a resistor of {ohms} ohm between {a} and {b}")

    nets = {}
    for _, a, b, _ in wired:
        nets.setdefault(base(a), set()).update((a, b))
    for node in groups.parent:
        nets.setdefault(base(node), set()).add(node)
    for _, a, b, _ in capacitors:
        for node in (a, b):
            nets.setdefault(base(node), set()).add(node)

    written, shares, out_resistors = {}, {}, []
    for net, nodes in sorted(nets.items()):
        roots = sorted({groups.find(node) for node in nodes if node in groups.parent})
        names = _names(net, roots, groups)
        for node in nodes:
            if node in groups.parent:
                written[node] = names[groups.find(node)]
        inner = sorted(node for node in nodes if node not in groups.parent)
        network = [(a, b, ohms) for _, a, b, ohms in wired if base(a) == net]
        if not roots:
            # a net with no terminal, such as a floating piece: one node
            for node in inner:
                shares[node] = [(net, 1.0)]
            continue
        weights, reached = _weights(roots, inner, network, groups)
        conductance = _averaged(roots, nodes, network, groups)
        for i in range(len(roots)):
            for j in range(i + 1, len(roots)):
                # a mean over a group can give a negative conductance
                # between two groups; it is kept, as the network as a whole
                # stays passive
                siemens = -conductance[i, j]
                if abs(siemens) > TINY:
                    out_resistors.append((f"Rr_{names[roots[i]]}_{names[roots[j]]}",
                                          names[roots[i]], names[roots[j]], 1 / siemens))
        for row, node in enumerate(inner):
            if not reached[row]:
                shares[node] = [(names[roots[0]], 1.0)]
                continue
            parts = [(names[roots[k]], weights[row, k]) for k in range(len(roots))
                     if weights[row, k] > SHARE]
            total = sum(part for _, part in parts)
            shares[node] = [(name, part / total) for name, part in parts]

    out_capacitors = []
    for name, a, b, farads in capacitors:
        ends_a = [(written[a], 1.0)] if a in written else shares.get(a, [(a, 1.0)])
        ends_b = [(written[b], 1.0)] if b in written else shares.get(b, [(b, 1.0)])
        pieces = [(x, y, farads * p * q) for x, p in ends_a for y, q in ends_b if x != y]
        for index, (x, y, value) in enumerate(pieces):
            out_capacitors.append((name if len(pieces) == 1 else f"{name}_{index}",
                                   x, y, value))
    out_resistors += [(name, written.get(a, a), written.get(b, b), ohms)
                      for name, a, b, ohms in kept]
    return written, out_resistors, out_capacitors


def _names(net, roots, groups):
    """A written node for each group: the net's own name for the group that
    holds the node named as the net (a port or a plain net), NET__rK else."""
    names, count = {}, 0
    members = {}
    for node in groups.parent:
        members.setdefault(groups.find(node), []).append(node)
    for root in roots:
        if net in members[root]:
            names[root] = net
        else:
            count += 1
            names[root] = f"{net}__r{count}"
    return names


def _weights(roots, inner, network, groups):
    """Each inner node's DC weights to the groups, the groups' nodes shorted,
    and whether each inner node reaches a group at all."""
    k, index = len(roots), {}
    for position, root in enumerate(roots):
        index[root] = position
    for position, node in enumerate(inner):
        index[node] = k + position
    size = k + len(inner)
    matrix = np.zeros((size, size))
    for a, b, ohms in network:
        i = index[groups.find(a)] if a in groups.parent else index[a]
        j = index[groups.find(b)] if b in groups.parent else index[b]
        if i == j:
            continue
        g = 1 / ohms
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    reached = _reached(matrix, k)
    keep = [k + row for row in range(len(inner)) if reached[row]]
    weights = np.zeros((len(inner), k))
    if keep:
        solved = np.linalg.solve(matrix[np.ix_(keep, keep)], matrix[:k, keep].T)
        weights[[row - k for row in keep]] = -solved
    return weights, reached


def _averaged(roots, nodes, network, groups):
    """Conductance matrix among the groups for currents spread evenly over
    each group's nodes and the mean voltage of each group: the fingers of a
    merged device carry equal currents, and its terminal sees their mean."""
    k = len(roots)
    if k < 2:
        return np.zeros((k, k))
    order = sorted(nodes)
    index = {node: position for position, node in enumerate(order)}
    size = len(order)
    matrix = np.zeros((size, size))
    for a, b, ohms in network:
        i, j = index[a], index[b]
        g = 1 / ohms
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    spread = np.zeros((size, k))
    position = {root: column for column, root in enumerate(roots)}
    for node in order:
        if node in groups.parent:
            spread[index[node], position[groups.find(node)]] = 1.0
    spread /= spread.sum(axis=0)
    # one node grounded; a constant shift of the voltages drops out below
    ground = index[next(node for node in order if node in groups.parent)]
    keep = [i for i in range(size) if i != ground]
    try:
        solved = np.linalg.solve(matrix[np.ix_(keep, keep)], spread[keep])
    except np.linalg.LinAlgError:
        raise ReduceError("a net's resistor network falls apart into pieces that "
                          "share no terminal") from None
    impedance = spread[keep].T @ solved
    centre = np.eye(k) - np.ones((k, k)) / k
    return np.linalg.pinv(centre @ impedance @ centre, rcond=1e-12)


def _reached(matrix, k):
    """For each inner node, whether a path of resistors leads to a group."""
    size = matrix.shape[0]
    seen = np.zeros(size, dtype=bool)
    stack = list(range(k))
    seen[:k] = True
    while stack:
        node = stack.pop()
        for other in np.nonzero(matrix[node] < 0)[0]:
            if not seen[other]:
                seen[other] = True
                stack.append(int(other))
    return seen[k:]
