import json
from dataclasses import asdict, dataclass

import numpy as np

from measure.errors import InputError, UndecidedError

from .circuit import Fixture, Inductor
from .decks import ESD_SOURCES, NOISE_PAIRS, NOISE_PORTS, PORTS
from .network import BOLTZMANN, Network, series_admittance, thermal_current_psd

CENTER_HZ = 7.25e9
Z0 = 50.0
T0 = 290.0
JOIN = 1e4  # siemens, x and fb joined outside the core
FIT_ORDER = 3
RF_FROM_HZ = 1.5e9

# core admittances that the model keeps, by stage; every other coupling between ports is
# dropped, and its share stays in the self terms
STAGES = {
    "input coupling": [("rf_in", "rf_in"), ("rf_in", "x"), ("x", "rf_in")],
    "input stage": [
        ("x", "x"), ("fb", "fb"), ("x", "fb"), ("fb", "x"), ("vb1", "vb1"),
        ("a", "x"), ("x", "a"), ("a", "fb"), ("fb", "a"), ("a", "a"),
    ],
    "gain stage": [
        ("pk1", "a"), ("a", "pk1"), ("pk1", "pk1"), ("pk2", "pk2"), ("b", "pk2"), ("pk2", "b"),
    ],
    "buffer": [("b", "b"), ("rf_out", "b"), ("b", "rf_out"), ("rf_out", "rf_out")],
    # m6 and the follower's sink share vbs, which carries the buffer back into fb
    "sink gate line": [("fb", "b"), ("fb", "rf_out")],
    "supply": [("vdd", "vdd")] + [
        entry for node in PORTS[:-1] for entry in ((node, "vdd"), ("vdd", node))
    ],
}
NODES = [*PORTS, "pad", "gnd"]
ESD_PORTS = tuple(ESD_SOURCES)


def fit_polynomial(f, y, order=FIT_ORDER):
    """Complex coefficients of y as a polynomial in s = j f / 7.25 GHz, least squares."""
    s = 1j * np.asarray(f) / CENTER_HZ
    basis = np.stack([s**k for k in range(order + 1)], axis=-1)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coefficients


def polynomial(coefficients, f):
    s = 1j * f / CENTER_HZ
    return sum(c * s**k for k, c in enumerate(coefficients))


def _interp_complex(x, xs, ys):
    return np.interp(x, xs, ys.real) + 1j * np.interp(x, xs, ys.imag)


@dataclass
class CoreData:
    """What the block simulations give: port admittances, noise currents and conditions."""

    f_rf: np.ndarray
    y_rf: np.ndarray
    f_low: np.ndarray
    y_low: np.ndarray
    f_noise: np.ndarray
    noise: dict
    cross: dict
    temperature_k: float
    inductors: list
    fixture: Fixture
    esd_rf: np.ndarray
    esd_low: np.ndarray


class Lna:
    def __init__(self, data):
        self.data = data
        count, pair = len(PORTS), len(ESD_PORTS)
        shapes = {
            "y_rf": (data.y_rf, (len(data.f_rf), count, count)),
            "y_low": (data.y_low, (len(data.f_low), count, count)),
            "esd_rf": (data.esd_rf, (len(data.f_rf), pair, pair)),
            "esd_low": (data.esd_low, (len(data.f_low), pair, pair)),
        }
        for name, (values, shape) in shapes.items():
            if values.shape != shape:
                raise InputError(f"{name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise InputError(f"{name} holds a value that is not finite")
        self.kept = [entry for entries in STAGES.values() for entry in entries]
        self.coefficients = {
            (row, column): fit_polynomial(data.f_rf, data.y_rf[:, PORTS.index(row), PORTS.index(column)])
            for row, column in self.kept
        }
        self.esd_coefficients = fit_polynomial(data.f_rf, data.esd_rf.reshape(len(data.f_rf), -1))

    def _fitted(self, f, coefficients, low):
        if f >= RF_FROM_HZ:
            if f > self.data.f_rf[-1] * 1.05:
                raise UndecidedError(f"{f:g} Hz lies above the admittances fitted")
            return polynomial(coefficients, f)
        if f < self.data.f_low[0]:
            raise UndecidedError(f"{f:g} Hz lies below the admittances simulated")
        return _interp_complex(np.log(f), np.log(self.data.f_low), low)

    # core admittances
    def core(self, f, row, column):
        i, j = PORTS.index(row), PORTS.index(column)
        return self._fitted(f, self.coefficients[(row, column)], self.data.y_low[:, i, j])

    def esd(self, f):
        """Admittance matrix of the esd pair, ports pad and die vdd referred to die vss."""
        pair = len(ESD_PORTS)
        low = self.data.esd_low.reshape(len(self.data.f_low), -1)
        values = [self._fitted(f, self.esd_coefficients[:, k], low[:, k]) for k in range(pair * pair)]
        return np.array(values).reshape(pair, pair)

    def network(self, f):
        omega = 2 * np.pi * f
        net = Network(NODES)
        for row, column in self.kept:
            net.entry(row, column, self.core(f, row, column))
        net.branch("x", "fb", JOIN)
        for inductor in self.data.inductors:
            net.branch(inductor.p, inductor.n, series_admittance(inductor.resistance, inductor.inductance, omega=omega))
        fixture = self.data.fixture
        net.branch("pad", "vss", 1j * omega * fixture.pad_c)
        net.two_port(*ESD_PORTS, *self.esd(f).flat)
        net.branch("gnd", "vss", series_admittance(fixture.paddle_r, fixture.paddle_l, omega=omega))
        net.branch("vdd", "gnd", series_admittance(fixture.bond_r, fixture.bond_l, omega=omega))
        net.branch("rf_out", "vss", 1.0 / Z0)
        net.branch("pad", "gnd", 1.0 / Z0)
        return net

    # small-signal figures
    def s_parameters(self, f):
        v = self.network(f).solve({"pad": 1.0 / Z0, "gnd": -1.0 / Z0})
        s11 = 2.0 * (v["pad"] - v["gnd"]) - 1.0
        s21 = 2.0 * v["rf_out"]
        return s11, s21

    def supply_gain(self, f):
        """Mixer-port voltage (rf_out to die vss) over the ripple at the board side of the bond wire."""
        fixture = self.data.fixture
        bond = series_admittance(fixture.bond_r, fixture.bond_l, omega=2 * np.pi * f)
        v = self.network(f).solve({"vdd": bond, "gnd": -bond})
        return v["rf_out"]

    def noise_terms(self, f):
        """Output noise of each source over that of the 50-ohm source, so that F = 1 + sum."""
        data = self.data
        if not data.f_noise[0] <= f <= data.f_noise[-1]:
            raise UndecidedError(f"{f:g} Hz lies outside the noise simulated")
        net = self.network(f)
        transfer = {node: net.transimpedance(node, "rf_out", "vss") for node in set(NODES) - {"gnd"}}
        source = net.solve({"pad": 1.0, "gnd": -1.0})["rf_out"]
        reference = 4 * BOLTZMANN * T0 / Z0 * abs(source) ** 2
        node_of = {name: ports[0] for name, ports in NOISE_PORTS.items()}

        terms = {}
        for name in NOISE_PORTS:
            psd = np.interp(f, data.f_noise, data.noise[name])
            terms[name] = psd * abs(transfer[node_of[name]]) ** 2
        for first, second in NOISE_PAIRS:
            cross = _interp_complex(f, data.f_noise, data.cross[(first, second)])
            terms[f"{first}:{second}"] = 2 * np.real(
                transfer[node_of[first]] * np.conj(transfer[node_of[second]]) * cross
            )
        omega = 2 * np.pi * f
        for inductor in data.inductors:
            y = series_admittance(inductor.resistance, inductor.inductance, omega=omega)
            zt = net.solve({inductor.p: 1.0, inductor.n: -1.0})["rf_out"]
            terms[inductor.name] = thermal_current_psd(y, data.temperature_k) * abs(zt) ** 2

        # loss of the esd pair, as thermal noise of a passive two-port
        y = self.esd(f)
        zt = np.array([transfer[port] for port in ESD_PORTS])
        correlation = 2 * BOLTZMANN * data.temperature_k * (y + y.conj().T)
        terms["esd"] = float(np.real(zt @ correlation @ zt.conj()))
        return {name: value / reference for name, value in terms.items()}

    def nf_db(self, f):
        total = 1.0 + sum(self.noise_terms(f).values())
        if total <= 0:
            raise UndecidedError(f"noise factor {total:g} at {f:g} Hz is not positive")
        return 10 * np.log10(total)

    # the input stage in the terms of its equations
    def input_stage(self, f=CENTER_HZ):
        """g_m1, A_1, the follower's a_2, R_F' and R_in = (R_F + 1/g_m2)/(1 + a_2 A_1).

        At 7.25 GHz each of these is complex, so R_in is the real part of Z_F'/(1 - a_2 A_1),
        with A_1 = v_a/v_x negative at low frequency.
        """
        gm1 = self.core(f, "a", "x")
        net = self.network(f)
        v = net.solve({"pad": 1.0 / Z0, "gnd": -1.0 / Z0})
        a1 = v["a"] / v["x"]
        y_feedback = self.core(f, "fb", "fb")
        a2 = -self.core(f, "fb", "a") / y_feedback
        r_feedback = float(np.real(1.0 / y_feedback))
        r_in = float(np.real(1.0 / (y_feedback * (1.0 - a2 * a1))))
        return {"gm1_ms": abs(gm1) * 1e3, "a1": abs(a1), "a2": abs(a2), "rf_prime_ohm": r_feedback, "r_in_ohm": r_in}

    # record
    def to_json(self):
        data = self.data
        record = {
            "f_rf": data.f_rf.tolist(),
            "y_rf": [data.y_rf.real.tolist(), data.y_rf.imag.tolist()],
            "f_low": data.f_low.tolist(),
            "y_low": [data.y_low.real.tolist(), data.y_low.imag.tolist()],
            "f_noise": data.f_noise.tolist(),
            "noise": {name: values.tolist() for name, values in data.noise.items()},
            "cross": {f"{a}:{b}": [v.real.tolist(), v.imag.tolist()] for (a, b), v in data.cross.items()},
            "temperature_k": data.temperature_k,
            "inductors": [asdict(inductor) for inductor in data.inductors],
            "fixture": asdict(data.fixture),
            "esd_rf": [data.esd_rf.real.tolist(), data.esd_rf.imag.tolist()],
            "esd_low": [data.esd_low.real.tolist(), data.esd_low.imag.tolist()],
        }
        return json.dumps(record)

    @classmethod
    def from_json(cls, text):
        try:
            record = json.loads(text)
            data = CoreData(
                f_rf=np.array(record["f_rf"]),
                y_rf=np.array(record["y_rf"][0]) + 1j * np.array(record["y_rf"][1]),
                f_low=np.array(record["f_low"]),
                y_low=np.array(record["y_low"][0]) + 1j * np.array(record["y_low"][1]),
                f_noise=np.array(record["f_noise"]),
                noise={name: np.array(values) for name, values in record["noise"].items()},
                cross={tuple(key.split(":")): np.array(v[0]) + 1j * np.array(v[1]) for key, v in record["cross"].items()},
                temperature_k=float(record["temperature_k"]),
                inductors=[Inductor(**item) for item in record["inductors"]],
                fixture=Fixture(**record["fixture"]),
                esd_rf=np.array(record["esd_rf"][0]) + 1j * np.array(record["esd_rf"][1]),
                esd_low=np.array(record["esd_low"][0]) + 1j * np.array(record["esd_low"][1]),
            )
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise InputError(f"model record unreadable: {error}") from None
        return cls(data)
