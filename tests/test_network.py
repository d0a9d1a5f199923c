from dataclasses import replace

import numpy as np
import pytest

from pa_design import network
from pa_design.netlist import POINT


def test_sampled_square_conductance_matches_the_ideal_switch():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    square = tuple(np.where(np.arange(400) < 200, 1 / circuit.ron, 0.0))
    ideal = network.solve(circuit)
    sampled = network.solve(replace(circuit, conductance=square))
    assert sampled.pout_dbm == pytest.approx(ideal.pout_dbm, abs=0.02)
    assert sampled.efficiency == pytest.approx(ideal.efficiency, rel=0.01)


def test_small_shunt_esr_changes_nothing_and_a_large_one_costs_power():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    ideal = network.solve(circuit)
    assert network.solve(replace(circuit, shunt_esr=1e-4)).pout_dbm == pytest.approx(ideal.pout_dbm, abs=0.01)
    lossy = network.solve(replace(circuit, shunt_esr=0.5))
    assert lossy.pout_dbm < ideal.pout_dbm - 0.1
    assert lossy.efficiency < ideal.efficiency


def flat_table(gates, conductance, transcapacitance, drains=(-0.5, 0.01, 2.5)):
    """A switch table that does not vary with the drain voltage."""
    return network.SwitchTable(tuple(gates), drains, tuple((value,) * len(drains) for value in conductance),
                               tuple((value,) * len(drains) for value in transcapacitance))


def test_table_switch_injects_the_gate_charge_through_the_transcapacitance():
    period = 1 / 2.44e9
    gate = np.concatenate((np.linspace(0, 1.8, 21), np.full(80, 1.8), np.linspace(1.8, 0, 21), np.zeros(79)))
    table = flat_table([0.0, 0.5, 1.8], [0.0, 0.0, 2.0], [0.4e-12] * 3)
    conductance, injection = network.table_switch(gate, np.zeros(len(gate) - 1), period, table)
    step = period / (len(gate) - 1)
    rising = sum(injection[:20]) * step
    assert rising == pytest.approx(0.4e-12 * 1.8)
    assert sum(injection) * step == pytest.approx(0.0, abs=1e-18)
    assert conductance[50] == pytest.approx(2.0)
    assert conductance[-1] == 0.0


def test_table_is_bilinear_inside_and_held_outside():
    table = network.SwitchTable((0.0, 1.0), (0.0, 1.0), ((0.0, 1.0), (2.0, 3.0)), ((0.0, 0.0), (0.0, 0.0)))
    conductance, _ = table.at([0.5, 2.0, -1.0], [0.5, 0.5, 5.0])
    assert list(conductance) == pytest.approx([1.5, 2.5, 1.0])


def test_gate_charge_raises_the_turn_on_drain_voltage():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    gate = np.concatenate((np.linspace(0, 1.8, 11), np.full(190, 1.8), np.linspace(1.8, 0, 11), np.zeros(189)))
    bias = np.linspace(0, 1.8, 19)
    conductance = np.clip(bias - 0.5, 0, None) / 1.3 / circuit.ron
    quiet, _ = network.solve_switched(circuit, gate, flat_table(bias, conductance, np.zeros_like(bias)))
    loud, _ = network.solve_switched(circuit, gate, flat_table(bias, conductance, np.full_like(bias, 0.4e-12)))
    assert loud.drain[:10].max() > quiet.drain[:10].max() + 0.05


def pinching_table(ron, gates=np.linspace(0, 1.8, 19), drains=np.linspace(-0.4, 2.5, 59)):
    """A square-law switch with threshold 0.5 V: triode below vg - vt, saturated above; current over drain voltage."""
    overdrive = np.clip(gates - 0.5, 0, None)[:, None]
    drain = np.where(np.abs(drains) < 1e-9, 1e-9, drains)[None, :]
    size = 1 / (ron * 1.3)
    current = np.where(np.abs(drain) < overdrive, size * (overdrive - np.abs(drain) / 2) * drain,
                       np.sign(drain) * size * overdrive**2 / 2)
    return network.SwitchTable(tuple(gates), tuple(drains), tuple(map(tuple, current / drain)),
                               tuple(map(tuple, np.zeros((len(gates), len(drains))))))


def test_switched_solution_carries_the_tables_own_current():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    gate = 0.9 + 0.9 * np.sin(2 * np.pi * np.arange(401) / 400 + np.pi / 2)
    table = pinching_table(circuit.ron)
    result, passes = network.solve_switched(circuit, gate, table, tolerance=1e-4)
    assert passes > 1
    # the drain each step was solved with is the drain the solution reaches
    drain = 0.5 * (result.drain[1:] + result.drain[:-1])
    conductance, _ = network.table_switch(gate, drain, 1 / circuit.frequency, table)
    again = network.solve(replace(circuit, conductance=conductance, injection=(0.0,) * len(conductance)))
    assert np.max(np.abs(again.drain - result.drain)) < 2e-3
    # pinch-off carries less than the table at a small drain voltage would
    small, _ = network.table_switch(gate, np.full(len(gate) - 1, 0.01), 1 / circuit.frequency, table)
    linear = network.solve(replace(circuit, conductance=small, injection=(0.0,) * len(small)))
    assert result.pout_dbm != pytest.approx(linear.pout_dbm, abs=0.01)


def test_switched_solution_that_does_not_settle_fails():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    gate = 0.9 + 0.9 * np.sin(2 * np.pi * np.arange(401) / 400 + np.pi / 2)
    with pytest.raises(network.SizingError, match="did not repeat"):
        network.solve_switched(circuit, gate, pinching_table(circuit.ron), passes=1)
