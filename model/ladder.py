"""Nodal solution of the Pamlad ladder: main R-2R ladder, termination, three trimmed branches."""

import numpy as np

BITS = 10
TRIMMED = (8, 9, 10)
TRIM_BITS = 5
TRIM_MID = 16


class Ladder:
    """Resistor network of the core; every resistor is a multiple of the unit R.

    units: optional dict of per-resistor multipliers (mismatch), keyed by name.
    r_a: series resistors of the trimmed branches, as multiples of R.
    ron_high, ron_low: switch pair on-resistances to the high and the low side.
    """

    def __init__(self, r_unit=8000.0, r_a=(0.875, 0.970, 1.017), ron_high=0.0,
                 ron_low=0.0, units=None, r_source=0.0, source_pairs=8):
        self.r_unit = r_unit
        self.r_a = dict(zip(TRIMMED, r_a))
        self.ron_high = ron_high
        self.ron_low = ron_low
        self.units = units or {}
        self.r_source = r_source
        self.source_pairs = source_pairs

    def resistor(self, name, multiple):
        return self.r_unit * multiple * self.units.get(name, 1.0)

    def network(self, code, trims, halves, term):
        """Return the resistor list [(node a, node b, ohms)] and the two reference nodes."""
        edges = []
        high = "vrefh"
        low = "vrefl"

        def pair(name, node, on, source_high=high):
            if on:
                edges.append((node, source_high, self.ron_high))
            else:
                edges.append((node, low, self.ron_low))

        # main ladder
        for bit in range(1, BITS):
            edges.append((f"n{bit}", f"n{bit + 1}", self.resistor(f"series{bit}", 1)))
        edges.append(("n1", "t_end", self.resistor("term", 2)))
        pair("term", "t_end", term)
        for bit in range(1, BITS + 1):
            on = (code >> (bit - 1)) & 1
            if bit in TRIMMED:
                self.branch(edges, bit, on, trims[bit], halves[bit], pair)
            else:
                edges.append((f"n{bit}", f"l{bit}", self.resistor(f"leg{bit}", 2)))
                pair(f"leg{bit}", f"l{bit}", on)
        return edges

    def branch(self, edges, k, on, trim, half, pair):
        s = f"s{k}"
        if on:
            edges.append((s, "vrefh", self.ron_high / self.source_pairs))
        else:
            edges.append((s, "vrefl", self.ron_low / self.source_pairs))
        for j in range(1, k):
            edges.append((f"c{k}_{j}", f"c{k}_{j + 1}", self.resistor(f"cal{k}_series{j}", 1)))
        for j in range(1, k + 1):
            if j <= TRIM_BITS:
                edges.append((f"c{k}_{j}", f"e{k}_{j}", self.resistor(f"cal{k}_leg{j}", 2)))
                bit_on = (trim >> (j - 1)) & 1
                if bit_on:
                    edges.append((f"e{k}_{j}", s, self.ron_high))
                else:
                    edges.append((f"e{k}_{j}", "vrefl", self.ron_low))
            else:
                edges.append((f"c{k}_{j}", s, self.resistor(f"cal{k}_leg{j}", 2)))
        edges.append((f"c{k}_1", "vrefl", self.resistor(f"cal{k}_fixed_half", 4)))
        edges.append((f"c{k}_1", f"h{k}", self.resistor(f"cal{k}_split_half", 4)))
        if half:
            edges.append((f"h{k}", s, self.ron_high))
        else:
            edges.append((f"h{k}", "vrefl", self.ron_low))
        edges.append((f"c{k}_{k}", f"n{k}", self.resistor(f"ra{k}", self.r_a[k])))

    def output(self, code, trims=None, halves=None, term=False, vrefh=0.30, vrefl=0.10):
        """Voltage of n10 for one state of every switch."""
        trims = trims or {k: TRIM_MID for k in TRIMMED}
        halves = halves or {k: True for k in TRIMMED}
        edges = self.network(code, trims, halves, term)
        # references through their source resistance
        rs = max(self.r_source, 1e-3)
        edges.append(("vrefh", "VH", rs))
        edges.append(("vrefl", "VL", rs))
        fixed = {"VH": vrefh, "VL": vrefl}
        nodes = sorted({n for a, b, _ in edges for n in (a, b)} - set(fixed))
        index = {n: i for i, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        i_in = np.zeros(len(nodes))
        for a, b, r in edges:
            conductance = 1.0 / max(r, 1e-3)
            for x, y in ((a, b), (b, a)):
                if x in index:
                    g[index[x], index[x]] += conductance
                    if y in index:
                        g[index[x], index[y]] -= conductance
                    else:
                        i_in[index[x]] += conductance * fixed[y]
        v = np.linalg.solve(g, i_in)
        return v[index["n10"]]


def lsb(vrefh=0.30, vrefl=0.10):
    return (vrefh - vrefl) / 2 ** BITS


def carry_error(ladder, k, trims=None, halves=None):
    """Branch k alone minus (all lower branches on plus termination high), in LSB."""
    below = (1 << (k - 1)) - 1
    alone = ladder.output(1 << (k - 1), trims, halves, term=False)
    reference = ladder.output(below, trims, halves, term=True)
    return (alone - reference) / lsb()


def solve_series(ladder, iterations=40):
    """Series resistors that null every carry at mid trim code, solved together."""
    for _ in range(iterations):
        worst = 0.0
        for k in TRIMMED:
            error = carry_error(ladder, k)
            step = 1e-4
            base = ladder.r_a[k]
            ladder.r_a[k] = base + step
            slope = (carry_error(ladder, k) - error) / step
            ladder.r_a[k] = base - error / slope
            worst = max(worst, abs(error))
        if worst < 1e-6:
            break
    return ladder.r_a


if __name__ == "__main__":
    import sys
    ron_high = float(sys.argv[1]) if len(sys.argv) > 1 else 0.0
    ron_low = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
    ladder = Ladder(ron_high=ron_high, ron_low=ron_low)
    r_a = solve_series(ladder)
    for k in TRIMMED:
        steps = []
        for trim in (15, 16, 17):
            trims = {j: TRIM_MID for j in TRIMMED}
            trims[k] = trim
            steps.append(carry_error(ladder, k, trims))
        print(f"b{k}: r_a = {r_a[k]:.5f} R, step = {steps[2] - steps[1]:.4f} LSB")
