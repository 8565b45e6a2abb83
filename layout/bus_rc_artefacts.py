"""Magic's resistance network of the tank per unit, with each device terminal where Magic puts it and spread."""
import collections
import re
import sys

import numpy as np

SCALE = 0.005  # um per unit of the .res.ext file


def fail(message):
    sys.exit(f"bus_rc_artefacts: {message}")


def read(path):
    nodes, resistors, devices = {}, collections.defaultdict(list), []
    try:
        stream = open(path)
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    with stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "rnode":
                nodes[words[1].strip('"')] = (float(words[4]) * SCALE, float(words[5]) * SCALE)
            elif words[0] == "resist":
                first, second = words[1].strip('"'), words[2].strip('"')
                resistors[first.split(".")[0]].append((first, second, float(words[3])))
            elif words[0] == "device":
                devices.append((words[2], float(words[3]) * SCALE, float(words[4]) * SCALE,
                                re.findall(r'"([^"]+)"', line)))
    if not resistors or not devices:
        fail(f"{path} holds no resistors or no devices")
    return nodes, resistors, devices


class Network:
    """One net's resistors, solved by conjugate gradients with some nodes held at zero."""

    def __init__(self, resistors):
        self.names = sorted({a for a, b, r in resistors} | {b for a, b, r in resistors})
        self.index = {name: i for i, name in enumerate(self.names)}
        self.first = np.array([self.index[a] for a, b, r in resistors])
        self.second = np.array([self.index[b] for a, b, r in resistors])
        self.conductance = np.array([1 / max(r, 1e-9) for a, b, r in resistors])
        self.neighbours = collections.defaultdict(list)
        for a, b, r in resistors:
            self.neighbours[a].append((b, r))
            self.neighbours[b].append((a, r))
        self.diagonal = np.zeros(len(self.names))
        np.add.at(self.diagonal, self.first, self.conductance)
        np.add.at(self.diagonal, self.second, self.conductance)

    def power(self, sources, grounded):
        """Power for the given node currents (summing to one at each side), i.e. the equivalent resistance."""
        current = np.zeros(len(self.names))
        for name, value in sources.items():
            current[self.index[name]] += value
        free = np.ones(len(self.names), bool)
        free[[self.index[name] for name in grounded]] = False

        def product(vector):
            drop = vector[self.first] - vector[self.second]
            out = np.zeros_like(vector)
            np.add.at(out, self.first, self.conductance * drop)
            np.add.at(out, self.second, -self.conductance * drop)
            return out * free

        voltage = np.zeros_like(current)
        residual = current * free
        step = residual / self.diagonal
        direction = step.copy()
        size = residual @ step
        for _ in range(50000):
            along = product(direction)
            alpha = size / (direction @ along)
            voltage += alpha * direction
            residual -= alpha * along
            if np.sqrt(residual @ residual) < 1e-12:
                return voltage @ current
            step = residual / self.diagonal
            size, previous = residual @ step, size
            direction = step + (size / previous) * direction
        fail("the network did not converge")

    def sheet(self, start, low, high, inside, nodes):
        """Nodes reached from start through resistors between low and high ohm, within a region."""
        seen, todo = {start}, [start]
        while todo:
            name = todo.pop()
            for other, value in self.neighbours[name]:
                if other not in seen and low < value < high and inside(nodes[other]):
                    seen.add(other)
                    todo.append(other)
        seen.discard(start)
        return sorted(seen)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/bus_rc_artefacts.py FLAT.res.ext")
    nodes, resistors, devices = read(sys.argv[1])

    # BANK SWITCH
    # Magic ties the drain to one point at the gate's edge, so the current runs along the diffusion
    # ladder (120 ohm/sq) before it meets the licon column; the channel really feeds the whole width.
    switches = [d for d in devices if d[0] == "sky130_fd_pr__nfet_01v8" and 75 < d[1] < 175 and abs(d[2]) < 0.2]
    if not switches:
        fail("no bank switch between x = 75 and 175 um")
    for kind, x, y, terminals in switches[1:2]:
        drain = terminals[3]
        net = drain.split(".")[0]
        network = Network(resistors[net])
        drain_x = nodes[drain][0]
        plates = [n for n in network.names if n.startswith(net + ".t") and abs(nodes[n][0] - drain_x) < 0.1
                  and nodes[n][1] > 3]
        ladder = network.sheet(drain, 60, 150, lambda p: abs(p[0] - drain_x) < 4.6, nodes)
        if not plates or not ladder:
            fail(f"switch at x = {x:.2f} um: no plate terminal or no diffusion ladder")
        point = network.power({drain: 1.0}, plates)
        spread = network.power({n: 1 / len(ladder) for n in ladder}, plates)
        print(f"bus_rc_artefacts switch point_ohm={point:.2f} spread_ohm={spread:.2f} ratio={spread / point:.3f}")

    # VARACTOR GATE
    # Magic joins the gate terminal to one of the finger's two contacts by a single resistor.
    fingers = [d for d in devices if d[0] == "sky130_fd_pr__pfet_01v8" and 100 < d[1] < 103 and 10 < d[2] < 20]
    if not fingers:
        fail("no varactor finger of row b over outp")
    gate = fingers[0][3][1]
    network = Network(resistors[gate.split(".")[0]])
    links = network.neighbours[gate]
    print(f"bus_rc_artefacts gate resistors={len(links)} ohm={sum(r for n, r in links):.1f}")

    # VCTRL
    # Magic puts the well terminal on the ring's bottom tap; the well current really enters the
    # ring's tap diffusion all round. Each section's differential path from its outp row to its
    # outn row, with the terminals as Magic puts them and spread over their rings.
    network = Network(resistors["label9x"])
    wells = {d[3][0]: (d[1], d[2]) for d in devices
             if d[0] == "sky130_fd_pr__pfet_01v8" and d[3][0].startswith("label9x.") and abs(d[2]) > 5}
    rows = sorted({round(y, 1) for x, y in wells.values()})
    for section, (low, high) in {"a": (-170, -40), "b": (75, 135), "c": (5, 75)}.items():
        found = [(row, [k for k, (x, y) in wells.items() if low < x < high and abs(y - row) < 0.2]) for row in rows]
        found = [item for item in found if item[1]]
        upper = [units for row, units in found if row > 0]
        lower = [units for row, units in found if row < 0]
        if len(upper) != 1 or len(lower) != 1:
            fail(f"section {section}: not one row on each side")
        point, spread = {}, {}
        for sign, units in ((1, upper[0]), (-1, lower[0])):
            for unit in units:
                point[unit] = sign / len(units)
                unit_x, unit_y = nodes[unit]
                ring = network.sheet(unit, 20, 150, lambda p: abs(p[0] - unit_x) < 1.3 and abs(p[1] - unit_y) < 7,
                                     nodes)
                if not ring:
                    fail(f"section {section}: no tap ring around {unit}")
                for name in ring:
                    spread[name] = spread.get(name, 0) + sign / len(units) / len(ring)
        reference = [network.names[0]]
        at_point = network.power(point, reference)
        at_ring = network.power(spread, reference)
        print(f"bus_rc_artefacts vctrl_{section} point_ohm={at_point:.3f} spread_ohm={at_ring:.3f} "
              f"ratio={at_ring / at_point:.3f}")


if __name__ == "__main__":
    main()
