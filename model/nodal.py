"""A complex nodal solver: Kirchhoff's current law at each node, Y v = j.

One Nodal object holds the admittance matrix of a linear small-signal circuit
at one frequency. Elements are stamped by the names of their nodes; "gnd" is
the reference, and nodes given in `fixed` are driven by ideal voltage sources
(their voltages are known; solve() finds the others, and port_current() the
current each source takes). Units: A, V, S, F, Hz.

Conventions (KCL at node a: the currents leaving a through the elements equal
the currents injected into a):
  admittance(a, b, y)       y between a and b
  conductance(a, b, g)      g between a and b
  capacitor(a, b, c)        s c between a and b
  vccs(into, frm, p, n, g)  a current g (v_p - v_n) pushed into node `into`
                            and drawn from node `frm` (g may be complex)
  inject(a, i)              an independent current i into node a
"""
import numpy as np

GND = "gnd"


class Nodal:
    def __init__(self, nodes, freq, fixed=None):
        """nodes: the unknown node names; freq in Hz; fixed: {name: voltage}."""
        self.fixed = dict(fixed or {})
        self.nodes = list(nodes)
        names = self.nodes + list(self.fixed)
        if len(set(names)) != len(names) or GND in names:
            raise ValueError("a node is named twice, or ground is named")
        self.idx = {n: i for i, n in enumerate(names)}
        self.s = 2j * np.pi * freq
        self.A = np.zeros((len(names), len(names)), complex)
        self.J = np.zeros(len(names), complex)

    def _add(self, row, col, y):
        for n in (row, col):
            if n != GND and n not in self.idx:
                raise KeyError(f"no node {n!r}")
        if row != GND and col != GND:
            self.A[self.idx[row], self.idx[col]] += y

    def admittance(self, a, b, y):
        self._add(a, a, y)
        self._add(b, b, y)
        self._add(a, b, -y)
        self._add(b, a, -y)

    def conductance(self, a, b, g):
        self.admittance(a, b, g)

    def capacitor(self, a, b, c):
        self.admittance(a, b, self.s * c)

    def vccs(self, into, frm, p, n, g):
        self._add(into, p, -g)
        self._add(into, n, g)
        self._add(frm, p, g)
        self._add(frm, n, -g)

    def inject(self, a, i):
        if a != GND:
            if a not in self.idx:
                raise KeyError(f"no node {a!r}")
            self.J[self.idx[a]] += i

    @property
    def Y(self):
        """The unknown nodes' admittance matrix."""
        k = len(self.nodes)
        return self.A[:k, :k]

    def solve(self):
        """Return {node: complex voltage}, fixed nodes and ground included."""
        k = len(self.nodes)
        vf = np.array(list(self.fixed.values()), complex)
        v = np.linalg.solve(self.A[:k, :k], self.J[:k] - self.A[:k, k:] @ vf)
        self.v = np.concatenate([v, vf])
        out = {n: self.v[i] for n, i in self.idx.items()}
        out[GND] = 0j
        return out

    def port_current(self, node):
        """After solve(): the current the circuit gives the source at a fixed
        node (out of the circuit into the source's + terminal, as ngspice's
        i(V) of a source from the node to ground)."""
        i = self.idx[node]
        return -(self.A[i] @ self.v - self.J[i])
