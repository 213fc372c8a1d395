import numpy as np

from measure.errors import InputError

BOLTZMANN = 1.380649e-23


class Network:
    """Nodal admittances at one frequency, referred to a reference node that has no row.

    Two-ports and multi-ports are stamped by their y-parameters, so a cascade of stages is
    the sum of their stamps on the nodes that they share.
    """

    def __init__(self, nodes, reference="vss"):
        if len(set(nodes)) != len(nodes) or reference in nodes:
            raise InputError(f"nodes must be distinct and exclude {reference}: {nodes}")
        self.nodes = list(nodes)
        self.reference = reference
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.y = np.zeros((len(nodes), len(nodes)), complex)

    def _at(self, node):
        if node == self.reference:
            return None
        try:
            return self.index[node]
        except KeyError:
            raise InputError(f"no node {node!r}") from None

    def entry(self, row, column, admittance):
        i, j = self._at(row), self._at(column)
        if i is not None and j is not None:
            self.y[i, j] += admittance

    def branch(self, p, n, admittance):
        """A two-terminal element between p and n."""
        self.entry(p, p, admittance)
        self.entry(n, n, admittance)
        self.entry(p, n, -admittance)
        self.entry(n, p, -admittance)

    def two_port(self, port1, port2, y11, y12, y21, y22):
        """y-parameters between port1 and port2, both referred to the reference node."""
        self.entry(port1, port1, y11)
        self.entry(port1, port2, y12)
        self.entry(port2, port1, y21)
        self.entry(port2, port2, y22)

    def solve(self, injected):
        """Node voltages for currents injected into nodes, {node: amperes}."""
        currents = np.zeros(len(self.nodes), complex)
        for node, current in injected.items():
            k = self._at(node)
            if k is not None:
                currents[k] += current
        try:
            voltages = np.linalg.solve(self.y, currents)
        except np.linalg.LinAlgError:
            raise InputError("singular nodal matrix: a node has no path to the reference") from None
        if not np.all(np.isfinite(voltages)):
            raise InputError("nodal solution is not finite")
        return {node: voltages[k] for node, k in self.index.items()} | {self.reference: 0.0}

    def transimpedance(self, into, out_p, out_n):
        """Voltage across (out_p, out_n) per ampere injected into a node."""
        v = self.solve({into: 1.0})
        return v[out_p] - v[out_n]


def series_admittance(resistance, inductance=0.0, capacitance=None, omega=None):
    """Admittance of resistance, inductance and an optional capacitance in series."""
    z = resistance + 1j * omega * inductance
    if capacitance is not None:
        z = z + 1.0 / (1j * omega * capacitance)
    return 1.0 / z


def thermal_current_psd(admittance, temperature_k):
    """One-sided noise current density of a passive branch, A^2/Hz."""
    return 4.0 * BOLTZMANN * temperature_k * np.real(admittance)


def s_parameters(network, port1, port2, ground, z0=50.0):
    """S11 and S21 with port 1 between ground and port1 and port 2 across port2 and the
    reference, each terminated in z0 (already stamped into the network by the caller)."""
    v = network.solve({port1: 1.0 / z0, ground: -1.0 / z0})
    v_in = v[port1] - v[ground]
    s11 = 2.0 * v_in - 1.0
    s21 = 2.0 * (v[port2] - v[network.reference])
    return s11, s21
