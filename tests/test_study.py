import itertools
from dataclasses import replace

import pytest

from pa_design import classe, match, network, study
from pa_design.design import MIM_SCALES, SWITCH_CORNERS, Bank, Point
from pa_design.netlist import POINT


def test_one_hump_with_an_on_state_ron_peak_passes():
    # turns on at +0.6 mV with one off-state hump; the on-state I*Ron swing must not count as a second
    point = Point(4, 3, 2.4, 1.05, 0.3e-9, 1.5)
    circuit = point.circuit(0.5, mim=0.885, on_fraction=0.53, ron_scale=1.41)
    result = network.solve(replace(circuit, shunt=3.069e-12), points=200)
    assert abs(result.v_turn_on) < 2e-3
    assert network.single_hump(result)
    assert network.zvs_shunt(circuit) == pytest.approx(3.069e-12, rel=0.01)


def test_a_ringing_off_state_is_rejected():
    circuit = POINT.circuit()
    ringing = network.solve(replace(circuit, shunt=0.3e-12), points=200)
    assert not network.single_hump(ringing)


def test_loss_shares_of_a_series_tank_split_as_its_resistances():
    # tank ESR and load carry the same current, so their powers stand as their resistances
    stage = classe.sokal(0.5, classe.dbm_to_watts(10), 2.5, 2.44e9, choke=1e-6)
    circuit = network.Circuit(2.44e9, 0.5, choke=1e-6, choke_q=1e9, choke_rdc=0.0, shunt=stage.shunt, ron=2.0, roff=1e9,
                              on_fraction=0.5, tank_l=stage.series_l, tank_c=stage.series_c, q_inductor=12.0, match=None,
                              trap=False, resistive_load=stage.load)
    # enough steps that the off-to-on discharge through Ron is resolved
    shares = network.solve(circuit, points=4000).shares()
    assert shares["L2"] / shares["load"] == pytest.approx(circuit.esr(circuit.tank_l) / stage.load, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(1.0, abs=0.01)
    assert shares["switch"] > 0.01


def test_loss_shares_of_the_design_point_add_up():
    shares = network.solve(POINT.circuit(shunt=3.7e-12)).shares()
    assert sum(shares.values()) == pytest.approx(1.0, abs=0.01)
    assert set(shares) == {"switch", "choke", "L2", "La", "Cm", "Lb", "Lt", "load"}
    assert 0.3 < shares["load"] < 0.6


def test_trap_at_node_a_resonates_and_matches():
    design = match.design_pi(3.2, 2.44e9, 4.2, 12, trap_inductance=0.2e-9, trap_node="a")
    assert abs(match.input_impedance(design, 2.44e9) - 3.2) < 1e-4
    # the trap shorts node a at 2f0 through its ESR alone
    at_a, _, _ = match.node_branches(design, 4.88e9)
    assert at_a[1] == pytest.approx(design.esr(design.lt), abs=1e-6)
    with pytest.raises(classe.SizingError):
        match.design_pi(3.2, 2.44e9, 4.2, 12, trap_inductance=0.2e-9, trap_node="c")


def test_corner_set_holds_every_combination():
    cases = study.cases()
    assert len(cases) == len(set(cases)) == 36
    assert set(cases) == set(itertools.product(SWITCH_CORNERS, MIM_SCALES, study.FRACTION_SPREAD))
    assert {"tt", "ss_hot", "ss_cold", "ff_cold"} == set(SWITCH_CORNERS)


def test_trim_sections_move_cm_both_ways_and_cost_resistance():
    low, _ = POINT.series_cm(0)
    middle, esr = POINT.series_cm(1)
    high, high_esr = POINT.series_cm(3)
    assert low < middle < high
    assert 0 < esr < high_esr
    with pytest.raises(classe.SizingError):
        POINT.series_cm(4)


def test_sar_keeps_bits_below_the_sign_change():
    for target in range(16):
        value, trials = study.sar(4, lambda code: code > target)
        assert value == target
        assert trials[0] == 8 and len(trials) == 4


def test_bank_code_steps_and_range():
    bank = Bank(0.9e-12, 0.12e-12)
    step = bank.shunt(9, "tt", 1.5) - bank.shunt(8, "tt", 1.5)
    assert step == pytest.approx(0.12e-12 * (1 - 0.21))
    assert bank.shunt(8, "tt", 1.5, mim=1.115) > bank.shunt(8, "tt", 1.5)
    with pytest.raises(classe.SizingError):
        bank.shunt(16, "tt", 1.5)


def _table(ends, falling=None):
    # drain at turn-on rising 20 mV a code, last negative at each trim's end code ("low": every code positive)
    table = {}
    for trim, end in ends.items():
        last = -1000 if end == "low" else end
        table[trim] = [20.0 * (code - last) - 10.0 for code in range(16)]
    if falling is not None:
        trim, code = falling
        table[trim][code] = abs(table[trim][code]) + 5.0
        table[trim][code + 1] = -abs(table[trim][code + 1]) - 5.0
    return table


def test_trim_rule_takes_the_lowest_trim_with_a_crossing_in_the_bank():
    # trim 0 reads positive at every code, so the search goes on to trim 2 and then to trim 1
    trim, code, trials = study.rule_on_table(_table({0: "low", 1: 4, 2: 11, 3: 14}))
    assert (trim, code) == (1, 4)
    assert [tried for tried, _ in trials] == [0] * 4 + [2] * 4 + [1] * 4


def test_trim_rule_restores_trim_2_when_trim_1_has_no_crossing():
    # the same two trims the other way round: trim 1 reads positive at every code, trim 2 ends at 6
    trim, code, _ = study.rule_on_table(_table({0: "low", 1: "low", 2: 6, 3: 13}))
    assert (trim, code) == (2, 6)


def test_trim_rule_stops_at_trim_0_and_goes_to_trim_3_after_two_low_ends():
    assert study.rule_on_table(_table({0: 9, 1: 12, 2: 14, 3: 15}))[:2] == (0, 9)
    assert study.rule_on_table(_table({0: "low", 1: "low", 2: "low", 3: 7}))[:2] == (3, 7)


def test_a_falling_crossing_at_a_tried_trim_is_rejected():
    with pytest.raises(classe.SizingError, match="trim 1"):
        study.rule_on_table(_table({0: "low", 1: 4, 2: 11, 3: 14}, falling=(1, 9)))
    # trim 3 is never tried here, so its falling crossing does not count
    assert study.rule_on_table(_table({0: "low", 1: 4, 2: 11, 3: 14}, falling=(3, 9)))[:2] == (1, 4)


def test_rising_branch_needs_every_step_to_rise():
    assert study.rising_branch([-30.0, -10.0, 5.0, 40.0])
    assert not study.rising_branch([-30.0, -10.0, -10.0, 40.0])
    assert not study.rising_branch([40.0, 5.0, -10.0, -30.0])
    assert study.falling_crossings([40.0, 5.0, -10.0, -30.0]) == [1]
    assert study.falling_crossings([-30.0, -10.0, 5.0, 40.0]) == []
