"""Series resistance of drawn wiring, from squares and via cuts at the kit's typical values."""

import re

import numpy as np


class WireError(Exception):
    pass


def read_itf(text):
    """Sheet resistance of each conductor (ohm/sq, RPSQ) and resistance of each via (ohm a cut, RPV)."""
    sheets = {name: float(value) for name, value in
              re.findall(r"^\s*CONDUCTOR\s+(\w+)\s*\{[^}]*?RPSQ=([\d.eE+-]+)", text, re.M)}
    vias = {name: float(value) for name, value in
            re.findall(r"^\s*VIA\s+(\w+)\s*\{[^}]*?RPV=([\d.eE+-]+)", text, re.M)}
    if not sheets or not vias:
        raise WireError("no CONDUCTOR RPSQ or VIA RPV entries found")
    return sheets, vias


def squares(length, width):
    if length < 0 or width <= 0:
        raise WireError(f"a strip of {length} um by {width} um has no resistance")
    return length / width


def parallel(*ohms):
    if not ohms or any(value <= 0 for value in ohms):
        raise WireError(f"cannot put {ohms} in parallel")
    return 1.0 / sum(1.0 / value for value in ohms)


def strip(length, width, sheets):
    """A strip drawn on several metals at once, each with its own sheet resistance."""
    return squares(length, width) * parallel(*sheets)


def cuts(count, ohm_each):
    if count < 1:
        raise WireError("a via array needs at least one cut")
    return ohm_each / count


class Network:
    """Resistors between named nodes. The effective resistance of a path spreads the current
    equally over its source nodes and collects it equally at its sink nodes, and is the drop
    from the mean source voltage to the mean sink voltage per ampere. For a strip tapped at
    equal currents that is the power-equivalent resistance, sum of R (k/N)^2 over its segments."""

    def __init__(self):
        self.resistors = []

    def add(self, a, b, ohm):
        if not ohm > 0:
            raise WireError(f"resistor {a} to {b} of {ohm} ohm")
        if a != b:
            self.resistors.append((a, b, float(ohm)))

    def effective(self, sources, sinks):
        if not sources or not sinks:
            raise WireError("a path needs at least one source and one sink")
        nodes = list(dict.fromkeys(node for a, b, _ in self.resistors for node in (a, b)))
        index = {node: k for k, node in enumerate(nodes)}
        for node in list(sources) + list(sinks):
            if node not in index:
                raise WireError(f"node {node} is not in the network")
        size = len(nodes)
        conductance = np.zeros((size, size))
        for a, b, ohm in self.resistors:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohm
            conductance[j, j] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
        current = np.zeros(size)
        for node in sources:
            current[index[node]] += 1.0 / len(sources)
        for node in sinks:
            current[index[node]] -= 1.0 / len(sinks)

        # One node is held at zero. A part of the network cut off from it would leave the
        # matrix singular, so that is checked first.
        reached, frontier = {0}, [0]
        neighbours = {k: set() for k in range(size)}
        for a, b, _ in self.resistors:
            neighbours[index[a]].add(index[b])
            neighbours[index[b]].add(index[a])
        while frontier:
            node = frontier.pop()
            for other in neighbours[node] - reached:
                reached.add(other)
                frontier.append(other)
        if len(reached) != size:
            apart = [str(nodes[k]) for k in sorted(set(range(size)) - reached)]
            raise WireError(f"nodes not connected to the rest: {', '.join(apart[:5])}")
        voltage = np.zeros(size)
        voltage[1:] = np.linalg.solve(conductance[1:, 1:], current[1:])
        high = np.mean([voltage[index[node]] for node in sources])
        low = np.mean([voltage[index[node]] for node in sinks])
        return high - low
