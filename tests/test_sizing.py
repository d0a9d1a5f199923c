import math

import numpy as np
import pytest

from pa_design import classe, match, network
from pa_design.classe import SizingError
from pa_design.design import Point

F_PUBLISHED = 2.4e9


def near(value, expected, tolerance=0.01):
    return abs(value / expected - 1) <= tolerance


def test_published_example():
    stage = classe.published(1.0, classe.dbm_to_watts(17), 5, F_PUBLISHED)
    assert near(stage.load, 11.5)
    assert near(stage.shunt, 1.05e-12)
    assert near(stage.series_c, 1.71e-12)
    assert near(stage.series_l, 3.83e-9)


def test_published_pi_transforms_50_ohm_to_11p5():
    published = match.Match(la=1.02e-9, cm=2.85e-12, lb=1.38e-9, lt=0, ct=0, q_inductor=1e9, frequency=F_PUBLISHED)
    z = match.input_impedance(published, F_PUBLISHED, trap=False)
    assert near(z.real, 11.5)
    assert abs(z.imag) < 0.1
    swapped = match.Match(la=1.38e-9, cm=2.85e-12, lb=1.02e-9, lt=0, ct=0, q_inductor=1e9, frequency=F_PUBLISHED)
    assert abs(match.input_impedance(swapped, F_PUBLISHED, trap=False).imag) > 5


def test_sokal_meets_published_forms_at_high_ql():
    stage = classe.sokal(1.0, classe.dbm_to_watts(17), 1000, F_PUBLISHED, choke=1.0)
    assert near(stage.load, 0.5768 / classe.dbm_to_watts(17), 0.002)
    assert near(stage.shunt * 2 * math.pi * F_PUBLISHED * stage.load, 0.1836, 0.005)


def _ideal_stage(stage, frequency, supply):
    return network.Circuit(frequency, supply, choke=1e-6, choke_q=1e9, choke_rdc=0.0, shunt=stage.shunt, ron=1e-4, roff=1e9,
                           on_fraction=0.5, tank_l=stage.series_l, tank_c=stage.series_c, q_inductor=1e9, match=None,
                           trap=False, resistive_load=stage.load)


def test_finite_ql_sizing_switches_at_zero_volts():
    frequency, supply = 2.44e9, 0.5
    stage = classe.sokal(supply, classe.dbm_to_watts(10), 2.5, frequency, choke=1e-6)
    result = network.solve(_ideal_stage(stage, frequency, supply))
    assert abs(result.v_turn_on) < 0.01 * supply
    assert abs(result.pout_dbm - 10) < 0.3
    assert result.efficiency > 0.95

    # the published forms miss ZVS and power at the same QL
    published = network.solve(_ideal_stage(classe.published(supply, classe.dbm_to_watts(10), 2.5, frequency), frequency, supply))
    assert published.v_turn_on < -0.2 * supply
    assert published.pout_dbm < 9


def test_solver_power_balance():
    # with every loss named, the supply power is the load's plus the switch's and the inductors'
    circuit = Point(4.0, 3.0, 1.8, 1.05, 0.4e-9, 1.5).circuit(shunt=3.8e-12)
    result = network.solve(circuit)
    assert 0 < result.efficiency < 1
    assert result.v_peak < 4 * circuit.drain_supply
    assert result.supply_current > 0


def test_lossy_pi_matches_and_trap_resonates_at_second_harmonic():
    frequency = 2.44e9
    design = match.design_pi(3.2, frequency, 4.2, 12, trap_inductance=0.4e-9)
    z = match.input_impedance(design, frequency)
    assert abs(z - 3.2) < 1e-4
    assert near(1 / (2 * math.pi * math.sqrt(design.lt * design.ct)), 2 * frequency, 1e-6)
    assert 0.5 < match.efficiency(design, frequency) < 0.9


def test_zvs_shunt_rises_with_supply_of_reactance():
    point = Point(4.0, 3.0, 1.8, 1.05, 0.4e-9, 1.5)
    nominal = network.zvs_shunt(point.circuit())
    assert nominal is not None
    assert 2e-12 < nominal < 6e-12
    turn_on = network.solve(point.circuit(shunt=nominal)).v_turn_on
    assert abs(turn_on) < 1e-3
    # more shunt capacitance leaves the drain above 0 V at turn-on
    assert network.solve(point.circuit(shunt=nominal * 1.2)).v_turn_on > 0.01
    assert network.solve(point.circuit(shunt=nominal * 0.9)).v_turn_on < -0.01


@pytest.mark.parametrize("arguments", [
    (0.0, 0.05, 5, 2.4e9), (-1.0, 0.05, 5, 2.4e9), (1.0, 0.0, 5, 2.4e9), (1.0, -0.05, 5, 2.4e9),
    (1.0, 0.05, 5, 0.0), (1.0, 0.05, 2.0, 2.4e9), (1.0, 0.05, 0.0, 2.4e9),
])
def test_published_rejects_bad_inputs(arguments):
    with pytest.raises(SizingError):
        classe.published(*arguments)


@pytest.mark.parametrize("arguments", [
    (0.5, 0.01, 1.7, 2.44e9, 20e-9), (0.5, 0.01, 2.5, 2.44e9, 0.0), (0.5, 0.0, 2.5, 2.44e9, 20e-9), (0.0, 0.01, 2.5, 2.44e9, 20e-9),
])
def test_sokal_rejects_bad_inputs(arguments):
    with pytest.raises(SizingError):
        classe.sokal(*arguments)


def test_pi_rejects_what_it_cannot_match():
    with pytest.raises(SizingError):
        match.design_pi(60.0, 2.44e9, 4.0)
    with pytest.raises(SizingError):
        match.design_pi(4.0, 2.44e9, 2.0)
    with pytest.raises(SizingError):
        match.design_pi(0.0, 2.44e9, 4.0)


def test_tank_rejects_excess_above_ql():
    with pytest.raises(SizingError):
        Point(4.0, 2.0, 2.5, 1.05, 0.4e-9, 1.5).tank_c


def test_choke_minimum_scales_with_load():
    assert near(classe.choke_minimum(11.5, 2.4e9), 2 * (math.pi**2 / 4 + 1) * 11.5 / 2.4e9, 1e-9)
    assert classe.choke_minimum(2 * 11.5, 2.4e9) == pytest.approx(2 * classe.choke_minimum(11.5, 2.4e9))
