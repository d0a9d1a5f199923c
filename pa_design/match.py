import math
from dataclasses import dataclass

import numpy as np

from .classe import SizingError


@dataclass(frozen=True)
class Match:
    la: float
    cm: float
    lb: float
    lt: float
    ct: float
    q_inductor: float
    frequency: float
    load: float = 50.0
    trap_node: str = "b"
    cm_esr: float = 0.0

    def esr(self, inductance):
        return 2 * math.pi * self.frequency * inductance / self.q_inductor


def _parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def _trap(match, s):
    return s * match.lt + match.esr(match.lt) + 1 / (s * match.ct)


def node_branches(match, frequency, trap=True):
    """Shunt branches at node a and node b, and the series Cm branch, at `frequency`."""
    s = 2j * math.pi * frequency
    at_a = [s * match.la + match.esr(match.la)]
    at_b = [s * match.lb + match.esr(match.lb)]
    if trap and match.lt > 0:
        (at_a if match.trap_node == "a" else at_b).append(_trap(match, s))
    return at_a, at_b, 1 / (s * match.cm) + match.cm_esr


def input_impedance(match, frequency, trap=True):
    """Impedance looking into node a, the tank side of the Pi."""
    at_a, at_b, series = node_branches(match, frequency, trap)
    return _parallel(*at_a, series + _parallel(*at_b, match.load))


def efficiency(match, frequency, trap=True):
    """Share of the power into node a that reaches the load."""
    at_a, at_b, series = node_branches(match, frequency, trap)
    z_b = _parallel(*at_b, match.load)
    z_a = _parallel(*at_a, series + z_b)
    power_in = (1 / z_a).real / 2
    v_b = z_b / (series + z_b)
    return abs(v_b) ** 2 / match.load / 2 / power_in


def design_pi(resistance, frequency, q_network, q_inductor=12.0, trap_inductance=0.0, load=50.0, trap_node="b"):
    """Pi whose input at f0 is `resistance` + j0 with lossy inductors. q_network is the 50 ohm side's
    section Q, at least the L-match's sqrt(load/resistance - 1); the trap's f0 reactance is absorbed into the
    shunt inductor of its node (La at node a, Lb at node b)."""
    if not 0 < resistance < load:
        raise SizingError(f"a Pi of shunt L, series C, shunt L matches {load} ohm down to a lower resistance, got {resistance!r}")
    if not frequency > 0 or not q_inductor > 0:
        raise SizingError("frequency and inductor Q must be positive")
    q_minimum = math.sqrt(load / resistance - 1)
    if q_network < q_minimum:
        raise SizingError(f"the Pi's Q {q_network} is below the L-match's {q_minimum:.3f}, so it cannot match")
    omega = 2 * math.pi * frequency

    # lossless start from the virtual resistance
    virtual = load / (1 + q_network**2)
    q_low = math.sqrt(max(resistance / virtual - 1, 0.0))
    lb = load / q_network / omega
    la = resistance / q_low / omega if q_low > 1e-6 else 1e-6
    cm = 1 / (omega * virtual * (q_network + q_low))
    ct = 1 / ((2 * omega) ** 2 * trap_inductance) if trap_inductance > 0 else 0.0
    if trap_inductance > 0:
        # trap reads -3 w Lt at f0, so the shunt inductor of its node must shrink to keep the same susceptance
        if trap_node == "a":
            la = 1 / (1 / la + 1 / (3 * trap_inductance))
        else:
            b_lb = -1 / (omega * lb) + 1 / (3 * omega * trap_inductance)
            if b_lb >= 0:
                raise SizingError("the trap inductance is too small to absorb into Lb")
            lb = -1 / (omega * b_lb)
    if trap_node not in ("a", "b"):
        raise SizingError(f"the trap sits at node a or node b, got {trap_node!r}")
    trap_a = trap_inductance > 0 and trap_node == "a"
    trap_b = trap_inductance > 0 and trap_node == "b"

    # series branch that the shunt La leaves to be matched
    y_series = 1 / resistance - 1 / (1j * omega * la + q_esr(la, omega, q_inductor))
    if trap_a:
        y_series -= 1 / (1j * omega * trap_inductance + q_esr(trap_inductance, omega, q_inductor) + 1 / (1j * omega * ct))
    z_series = 1 / y_series

    def z_b(inductance):
        branches = [1j * omega * inductance + q_esr(inductance, omega, q_inductor), load]
        if trap_b:
            branches.append(1j * omega * trap_inductance + q_esr(trap_inductance, omega, q_inductor) + 1 / (1j * omega * ct))
        return _parallel(*branches)

    # Re(z_b) rises from 0 with Lb, so bisect on the rising side
    grid = np.geomspace(1e-12, 100e-9, 400)
    real = np.array([z_b(value).real for value in grid])
    rising = np.nonzero(real >= z_series.real)[0]
    if not len(rising) or rising[0] == 0:
        raise SizingError(f"no lossy Pi matches {resistance:.3f} ohm at Q {q_network}: the 50 ohm side cannot supply {z_series.real:.3f} ohm")
    low, high = grid[rising[0] - 1], grid[rising[0]]
    for _ in range(80):
        middle = 0.5 * (low + high)
        if z_b(middle).real < z_series.real:
            low = middle
        else:
            high = middle
    lb = 0.5 * (low + high)
    reactance = z_b(lb).imag - z_series.imag
    if reactance <= 0:
        raise SizingError(f"no lossy Pi matches {resistance:.3f} ohm at Q {q_network}: Cm would be negative")
    match = Match(la, 1 / (omega * reactance), lb, trap_inductance, ct, q_inductor, frequency, load, trap_node)
    z = input_impedance(match, frequency)
    if abs(z - resistance) > 1e-6 * resistance:
        raise SizingError(f"lossy Pi solution misses {resistance:.3f} ohm: {z:.4f}")
    return match


def q_esr(inductance, omega, quality):
    return omega * inductance / quality
