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


def test_gated_switch_injects_the_gate_charge_through_the_transcapacitance():
    period = 1 / 2.44e9
    gate = np.concatenate((np.linspace(0, 1.8, 21), np.full(80, 1.8), np.linspace(1.8, 0, 21), np.zeros(79)))
    bias = [0.0, 0.5, 1.8]
    conductance, injection = network.gated_switch(gate, period, bias, [0.0, 0.0, 2.0], [0.4e-12] * 3)
    step = period / (len(gate) - 1)
    rising = sum(injection[:20]) * step
    assert rising == pytest.approx(0.4e-12 * 1.8)
    assert sum(injection) * step == pytest.approx(0.0, abs=1e-18)
    assert conductance[50] == pytest.approx(2.0)
    assert conductance[-1] == 0.0


def test_gate_charge_raises_the_turn_on_drain_voltage():
    circuit = POINT.circuit(on_fraction=0.5, shunt=3.3e-12)
    gate = np.concatenate((np.linspace(0, 1.8, 11), np.full(190, 1.8), np.linspace(1.8, 0, 11), np.zeros(189)))
    bias = np.linspace(0, 1.8, 19)
    table = np.clip(bias - 0.5, 0, None) / 1.3 / circuit.ron
    plain, injection = network.gated_switch(gate, 1 / circuit.frequency, bias, table, np.zeros_like(bias))
    _, kicked = network.gated_switch(gate, 1 / circuit.frequency, bias, table, np.full_like(bias, 0.4e-12))
    quiet = network.solve(replace(circuit, conductance=plain, injection=injection))
    loud = network.solve(replace(circuit, conductance=plain, injection=kicked))
    assert loud.drain[:10].max() > quiet.drain[:10].max() + 0.05
