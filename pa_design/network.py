# State: choke current, C1 voltage, tank current, C2 voltage, La current, Cm voltage, Lb current,
# trap current, trap capacitor voltage, and a constant 1 so that the supply enters the exponentials.
# With no ESR on C1 the drain voltage is C1's; with one, the drain node has no capacitance of its own
# and its voltage is a fixed combination of the states.

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.linalg import expm

from .classe import SizingError
from .match import Match

STATES = 10


@dataclass(frozen=True)
class Circuit:
    frequency: float
    drain_supply: float
    choke: float
    choke_q: float
    choke_rdc: float
    shunt: float
    ron: float
    roff: float
    on_fraction: float
    tank_l: float
    tank_c: float
    q_inductor: float
    match: Match | None
    trap: bool = True
    resistive_load: float = 0.0
    shunt_esr: float = 0.0
    conductance: tuple = ()
    injection: tuple = ()

    def esr(self, inductance):
        return 2 * math.pi * self.frequency * inductance / self.q_inductor


@dataclass(frozen=True)
class Result:
    pout: float
    pdc: float
    efficiency: float
    h2_dbc: float
    v_turn_on: float
    v_peak: float
    supply_current: float
    time: np.ndarray
    drain: np.ndarray
    output: np.ndarray
    losses: dict
    off: np.ndarray

    def shares(self):
        """Each element's dissipation, and the load's power, as a share of the supply power."""
        return {name: power / self.pdc for name, power in self.losses.items()}

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)


def _matrix(circuit, conductance, injection=0.0):
    m = circuit.match
    omega = 2 * math.pi * circuit.frequency
    rp = circuit.choke_q * omega * circuit.choke
    rdc, r2 = circuit.choke_rdc, circuit.esr(circuit.tank_l)
    a = np.zeros((STATES, STATES))
    il1, vc1, il2, vc2, ila, vcm, ilb, ilt, vct, one = range(STATES)

    # choke as L1 parallel Rp, behind Rdc: v_L1 (1 + Rdc/Rp) = VD - Rdc iL1 - v_drain
    k = 1 / (1 + rdc / rp)
    supply = np.zeros(STATES)
    supply[one], supply[il1] = k * circuit.drain_supply, -k * rdc

    # drain node: choke, tank, switch, gate injection and C1
    drain = np.zeros(STATES)
    if circuit.shunt_esr > 0:
        # no capacitance at the node itself, so its KCL gives the drain voltage
        inflow = supply / rp
        inflow[il1] += 1
        inflow[il2] -= 1
        inflow[one] += injection
        inflow[vc1] += 1 / circuit.shunt_esr
        drain = inflow / (k / rp + conductance + 1 / circuit.shunt_esr)
        a[vc1] = drain / (circuit.shunt_esr * circuit.shunt)
        a[vc1, vc1] -= 1 / (circuit.shunt_esr * circuit.shunt)
    else:
        drain[vc1] = 1
    v_l1 = supply - k * drain
    a[il1] = v_l1 / circuit.choke
    i_choke = v_l1 / rp
    i_choke[il1] += 1
    unit = np.eye(STATES)
    losses = [("switch", conductance, drain), ("choke", rdc, i_choke), ("choke", 1 / rp, v_l1)]
    if circuit.shunt_esr > 0:
        losses.append(("C1", 1 / circuit.shunt_esr, drain - unit[vc1]))
    if not circuit.shunt_esr > 0:
        a[vc1] = i_choke / circuit.shunt
        a[vc1, il2] -= 1 / circuit.shunt
        a[vc1, vc1] -= conductance / circuit.shunt
        a[vc1, one] += injection / circuit.shunt

    if m is None:
        a, v_out, i_choke = _resistive(circuit, a, drain, i_choke, r2)
        losses += [("L2", r2, unit[il2]), ("load", circuit.resistive_load, unit[il2])]
        return a, v_out, i_choke, drain, losses
    rl, ra, rb = m.load, circuit.esr(m.la), circuit.esr(m.lb)
    trapped = circuit.trap and m.lt > 0

    # Cm's current, output node b and node a
    i_cm = np.zeros(STATES)
    i_cm[il2], i_cm[ila] = 1, -1
    if trapped and m.trap_node == "a":
        i_cm[ilt] = -1
    v_b = rl * i_cm
    v_b[ilb] -= rl
    if trapped and m.trap_node == "b":
        v_b[ilt] -= rl
    v_a = v_b + m.cm_esr * i_cm
    v_a[vcm] += 1

    a[il2] = (drain - v_a) / circuit.tank_l
    a[il2, il2] -= r2 / circuit.tank_l
    a[il2, vc2] -= 1 / circuit.tank_l
    a[vc2, il2] = 1 / circuit.tank_c
    a[ila] = v_a / m.la
    a[ila, ila] -= ra / m.la
    a[vcm] = i_cm / m.cm
    a[ilb] = v_b / m.lb
    a[ilb, ilb] -= rb / m.lb
    if trapped:
        a[ilt] = (v_a if m.trap_node == "a" else v_b) / m.lt
        a[ilt, ilt] -= circuit.esr(m.lt) / m.lt
        a[ilt, vct] -= 1 / m.lt
        a[vct, ilt] = 1 / m.ct
    else:
        # inert trap states decay at once, so the period map stays regular
        a[ilt, ilt] = a[vct, vct] = -omega * 1e3
    losses += [("L2", r2, unit[il2]), ("La", ra, unit[ila]), ("Cm", m.cm_esr, i_cm), ("Lb", rb, unit[ilb]),
               ("load", 1 / rl, v_b)]
    if trapped:
        losses.append(("Lt", circuit.esr(m.lt), unit[ilt]))
    return a, v_b, i_choke, drain, losses


def _resistive(circuit, a, drain, i_choke, r2):
    """Tank straight into a resistor, as the closed-form sizing assumes; the Pi's states stay inert."""
    il1, vc1, il2, vc2 = range(4)
    load = circuit.resistive_load
    if not load > 0:
        raise SizingError("a circuit with no Pi needs a positive resistive_load")
    a[il2] = drain / circuit.tank_l
    a[il2, il2] -= (r2 + load) / circuit.tank_l
    a[il2, vc2] = -1 / circuit.tank_l
    a[vc2, il2] = 1 / circuit.tank_c
    for state in range(4, STATES - 1):
        a[state, state] = -2 * math.pi * circuit.frequency * 1e3
    v_out = np.zeros(STATES)
    v_out[il2] = load
    return a, v_out, i_choke


def solve(circuit, points=400):
    """Steady state over one period starting at turn-on, sampled at `points` instants.

    A sampled conductance (and gate injection) replaces the ideal switch: one step for each sample.
    """
    if circuit.conductance:
        return _sampled(circuit)
    if not 0 < circuit.on_fraction < 1:
        raise SizingError(f"on-fraction must lie between 0 and 1, got {circuit.on_fraction}")
    _check(circuit)
    period = 1 / circuit.frequency
    a_on, v_b, i_on, drain_on, loss_on = _matrix(circuit, 1 / circuit.ron)
    a_off, _, i_off, drain_off, loss_off = _matrix(circuit, 1 / circuit.roff)
    n_on = max(2, round(points * circuit.on_fraction))
    n_off = max(2, points - n_on)
    t_on, t_off = circuit.on_fraction * period, (1 - circuit.on_fraction) * period
    step_on, step_off = expm(a_on * t_on / n_on), expm(a_off * t_off / n_off)
    steps = [step_on] * n_on + [step_off] * n_off
    times = np.concatenate(([0.0], t_on * np.arange(1, n_on + 1) / n_on, t_on + t_off * np.arange(1, n_off + 1) / n_off))
    # each instant reads the drain as the step that leaves it sees it, the last as the first
    supply = [i_on] * n_on + [i_off] * n_off + [i_on]
    drain = [drain_on] * n_on + [drain_off] * n_off + [drain_on]
    losses = [loss_on] * n_on + [loss_off] * n_off + [loss_on]
    return _steady(circuit, steps, times, v_b, supply, drain, losses, n_on)


def _sampled(circuit):
    count = len(circuit.conductance)
    injection = circuit.injection or (0.0,) * count
    if count < 4 or len(injection) != count:
        raise SizingError("the switch needs at least 4 conductance samples and as many injection samples")
    _check(circuit)
    step = 1 / circuit.frequency / count
    steps, supply, drain, losses = [], [], [], []
    for conductance, current in zip(circuit.conductance, injection):
        a, v_b, i_choke, v_drain, loss = _matrix(circuit, conductance + 1 / circuit.roff, current)
        losses.append(loss)
        steps.append(expm(a * step))
        supply.append(i_choke)
        drain.append(v_drain)
    # the off interval is where the switch conducts less than a tenth of its peak
    on = np.asarray(circuit.conductance) > 0.1 * max(circuit.conductance)
    return _steady(circuit, steps, step * np.arange(count + 1), v_b, supply + supply[:1], drain + drain[:1],
                   losses + losses[:1], None if on.all() else on)


def _check(circuit):
    for name in ("frequency", "drain_supply", "choke", "shunt", "ron", "roff", "tank_l", "tank_c"):
        if not getattr(circuit, name) > 0:
            raise SizingError(f"{name} must be positive")


def _steady(circuit, steps, times, v_b, supply, drain, losses, on):
    """Periodic solution of the chain of steps; supply, drain and losses hold one row for each instant.

    `on` is the number of leading steps in which the switch conducts, or a flag for each step.
    """
    period = 1 / circuit.frequency
    period_map = np.eye(STATES)
    for step in steps:
        period_map = step @ period_map

    start = np.zeros(STATES)
    start[-1] = 1
    lhs = np.eye(STATES - 1) - period_map[:-1, :-1]
    start[:-1] = np.linalg.solve(lhs, period_map[:-1, -1])

    states = [start]
    for step in steps:
        states.append(step @ states[-1])
    states = np.array(states)

    output = states @ v_b
    drain = np.einsum("ij,ij->i", states, np.array(drain))
    supply = np.einsum("ij,ij->i", states, np.array(supply))
    fundamental = _harmonic(times, output, period, 1)
    second = _harmonic(times, output, period, 2)
    load = circuit.match.load if circuit.match else circuit.resistive_load
    pout = abs(fundamental) ** 2 / (2 * load)
    current = np.trapezoid(supply, times) / period
    pdc = circuit.drain_supply * current
    dissipated = {}
    for index, (name, weight, _) in enumerate(losses[0]):
        vector = np.array([row[index][2] for row in losses])
        value = np.einsum("ij,ij->i", states, vector) ** 2 * np.array([row[index][1] for row in losses])
        dissipated[name] = dissipated.get(name, 0.0) + np.trapezoid(value, times) / period
    if on is None:
        off = np.zeros(len(times), dtype=bool)
    elif isinstance(on, (int, np.integer)):
        off = np.arange(len(times)) >= on
    else:
        # an instant is off when the step that leaves it is off
        off = ~np.append(on, on[0])
    return Result(pout, pdc, pout / pdc, 20 * math.log10(max(abs(second), 1e-30) / abs(fundamental)),
                  drain[0], drain.max(), current, times, drain, output, dissipated, off)


@dataclass(frozen=True)
class SwitchTable:
    """The switch's chord conductance (drain current over drain voltage) and gate-to-drain transcapacitance,
    rows over gate voltage and columns over drain voltage, both ascending."""
    gates: tuple
    drains: tuple
    conductance: tuple
    transcapacitance: tuple

    def at(self, gate, drain):
        """Conductance and transcapacitance at each (gate, drain) pair, bilinear inside the table and held at
        its edges outside."""
        points = np.column_stack((np.clip(gate, self.gates[0], self.gates[-1]),
                                  np.clip(drain, self.drains[0], self.drains[-1])))
        grid = (np.asarray(self.gates), np.asarray(self.drains))
        return (RegularGridInterpolator(grid, np.asarray(self.conductance))(points),
                RegularGridInterpolator(grid, np.asarray(self.transcapacitance))(points))


def table_switch(gate, drain, period, table):
    """Switch conductance and drain injection over one period, from the gate at the edges of equal steps and
    the drain at each step's middle.

    The conductance is the chord I(vg, vd) / vd, so a solution whose drain repeats `drain` carries the
    switch's own current; the injection is the transcapacitance at (vg, vd) times the gate's slew.
    """
    gate = np.asarray(gate, dtype=float)
    step = period / (len(gate) - 1)
    conductance, transcapacitance = table.at(0.5 * (gate[1:] + gate[:-1]), drain)
    return tuple(conductance), tuple(transcapacitance * np.diff(gate) / step)


def solve_switched(circuit, gate, table, passes=60, tolerance=1e-3):
    """Steady state with the tabulated switch driven by `gate`: each pass takes every step's conductance and
    transcapacitance at the drain voltage of the last pass, until the drain repeats within `tolerance` volts
    at every step. Returns the result and the number of passes."""
    period = 1 / circuit.frequency
    # the first pass sees the drain at the table's smallest positive voltage, as a linear table would
    drain = np.full(len(gate) - 1, min(value for value in table.drains if value > 0))
    for count in range(1, passes + 1):
        conductance, injection = table_switch(gate, drain, period, table)
        result = solve(replace(circuit, conductance=conductance, injection=injection))
        reached = 0.5 * (result.drain[1:] + result.drain[:-1])
        if np.max(np.abs(reached - drain)) < tolerance:
            return result, count
        # half steps, as the chord conductance falls steeply where the channel pinches off
        drain = 0.5 * (drain + reached)
    raise SizingError(f"the switch's drain did not repeat within {tolerance * 1e3:g} mV in {passes} passes")


def _harmonic(times, values, period, order):
    phase = np.exp(-2j * math.pi * order * times / period)
    return 2 * np.trapezoid(values * phase, times) / period


def zvs_shunt(circuit, low=0.3e-12, high=15e-12, steps=80):
    """Largest shunt capacitance at which the switch turns on at 0 V, or None.

    Below the physical branch the drain rings at a higher frequency and crosses 0 V again,
    so the scan runs down from the top and takes the first crossing only.
    """
    def turn_on(shunt):
        return solve(replace(circuit, shunt=shunt), points=200).v_turn_on

    grid = np.geomspace(high, low, steps)
    above = grid[0]
    if turn_on(above) <= 0:
        return None
    for below in grid[1:]:
        if turn_on(below) <= 0:
            break
        above = below
    else:
        return None
    for _ in range(40):
        middle = 0.5 * (above + below)
        if turn_on(middle) > 0:
            above = middle
        else:
            below = middle
    shunt = 0.5 * (above + below)
    return shunt if single_hump(solve(replace(circuit, shunt=shunt), points=200)) else None


def single_hump(result):
    """True when the off-state drain rises once and falls once, as in class E; a ringing drain is another mode.

    Only the off interval counts, because the on-state I*Ron swing is no hump of the resonance.
    """
    drain = result.drain[result.off]
    slope = np.sign(np.diff(drain))
    return np.count_nonzero(np.diff(slope[slope != 0]) < 0) <= 1
