import concurrent.futures
import itertools
import math
import sys
from dataclasses import dataclass, field, replace
from functools import lru_cache

from .classe import SizingError
from .design import MIM_SCALES, SWITCH_CORNERS, Bank, Point
from .network import single_hump, solve, zvs_shunt

FRACTION_SPREAD = (-0.03, 0.0, 0.03)
LOGIC_MW = 3.0
CENTRE = 8.5          # bank code of the typical ZVS capacitance at the trim's reset code
RESET_CODE = 8
CODES = 16

# pass marks of a point
POUT_MIN = 8.5
DE_MIN = 0.30
VPK_MAX = 1.9
H2_MAX = -33.0
PTOT_MAX = 65.0


def cases():
    """Every switch corner crossed with every MIM scale and on-fraction offset."""
    return list(itertools.product(SWITCH_CORNERS, MIM_SCALES, FRACTION_SPREAD))


@dataclass
class Case:
    corner: str
    mim: float
    fraction: float
    trim: int = -1
    code: int = -1
    forced_zvs: int = -1
    rising: bool = False
    pout: float = math.nan
    efficiency: float = math.nan
    h2: float = math.nan
    vpk: float = math.nan
    hump: bool = False
    shares: dict = field(default_factory=dict)

    @property
    def key(self):
        return f"{self.corner}/{self.mim:g}/{self.fraction:.2f}"


class Stage:
    """One case of a point: its turn-on voltage and peak at any code and trim, each solved once."""

    def __init__(self, point, bank, corner, mim, fraction):
        self.point, self.bank, self.corner, self.mim, self.fraction = point, bank, corner, mim, fraction
        self.supply, self.ron_scale, _ = SWITCH_CORNERS[corner]
        self.circuits = {trim: point.circuit(self.supply, mim, fraction, self.ron_scale, trim=trim)
                         for trim in range(2**point.trim_bits)}
        self.solved = {}

    def circuit(self, code, trim):
        return replace(self.circuits[trim], shunt=self.bank.shunt(code, self.corner, self.point.width_mm, self.mim))

    def state(self, code, trim):
        if (code, trim) not in self.solved:
            self.solved[code, trim] = solve(self.circuit(code, trim), points=200)
        return self.solved[code, trim]

    def drain_positive(self, code, trim):
        return self.state(code, trim).v_turn_on > 0


def sar(bits, positive):
    """SAR from the MSB: each bit is kept unless the trial reads the drain positive at turn-on."""
    value, trials = 0, []
    for bit in reversed(range(bits)):
        value |= 1 << bit
        trials.append(value)
        if positive(value):
            value &= ~(1 << bit)
    return value, trials


def crossing_found(code, bits=4):
    """A SAR ends at 0 only when every trial read positive and at its top only when every trial read negative."""
    return 0 < code < 2**bits - 1


def trim_rule(positive, bits=4):
    """The lowest trim at which a full C1 SAR finds its crossing, searched as pa_cal does: trim 0, then 2,
    then 3 after a SAR at code 0 or else 1, with trim 2's crossing restored if trim 1 has none."""
    trials = []

    def run(trim):
        code, codes = sar(bits, lambda value: positive(value, trim))
        trials.extend((trim, value) for value in codes)
        return code

    code = run(0)
    if code != 0:
        return 0, code, trials
    code = run(2)
    saved = (2, code) if crossing_found(code, bits) else None
    trim = 3 if code == 0 else 1
    code = run(trim)
    if crossing_found(code, bits) or saved is None:
        return trim, code, trials
    return saved[0], saved[1], trials


def falling_crossings(turn_on):
    """Codes after which one trim's turn-on voltage falls through zero at the next code."""
    return [code for code, (here, above) in enumerate(zip(turn_on, turn_on[1:])) if here >= 0 > above]


def rising_branch(turn_on):
    return all(above > here for here, above in zip(turn_on, turn_on[1:]))


def rule_on_table(table, bits=4):
    """The trim rule on {trim: [drain at turn-on per code]}. A falling crossing at a tried trim is rejected,
    because the SAR's decisions there lead away from ZVS."""
    trim, code, trials = trim_rule(lambda value, trim: table[trim][value] > 0, bits)
    for tried in sorted({tried for tried, _ in trials}):
        falling = falling_crossings(table[tried])
        if falling:
            raise SizingError(f"trim {tried}: the turn-on voltage falls through zero above code {falling[0]}")
    return trim, code, trials


def calibrate(stage):
    """Trim and code by the logic's rule, with the peak over the reset state and every trial."""
    trim, code, trials = trim_rule(lambda value, trim: stage.drain_positive(value, trim))
    visited = [(RESET_CODE, stage.point.reset_trim)] + [(value, tried) for tried, value in trials] + [(code, trim)]
    return trim, code, max(stage.state(*state).v_peak for state in visited), sorted({tried for tried, _ in trials})


def evaluate_case(point, bank, corner, mim, offset):
    fraction = point.on_fraction + offset
    stage = Stage(point, bank, corner, mim, fraction)
    case = Case(corner, mim, fraction)
    case.trim, case.code, case.vpk, tried = calibrate(stage)
    turn_on = [stage.state(code, case.trim).v_turn_on for code in range(CODES)]
    negative = [code for code in range(CODES) if turn_on[code] < 0]
    case.forced_zvs = max(negative) if negative else -1
    # every trim the rule tried must keep the bank on the rising branch
    case.rising = all(rising_branch([stage.state(code, trim).v_turn_on for code in range(CODES)]) for trim in tried)
    final = solve(stage.circuit(case.code, case.trim))
    case.pout, case.efficiency, case.h2 = final.pout_dbm, final.efficiency, final.h2_dbc
    case.hump = single_hump(final)
    case.shares = final.shares()
    case.shares["pdc_mw"] = final.pdc * 1e3
    return case


@dataclass
class Outcome:
    point: Point
    bank: Bank | None
    cases: list
    h2_q12: float = math.nan
    ptot_mw: float = math.nan
    failures: list = field(default_factory=list)

    def worst(self, name):
        values = [getattr(case, name) for case in self.cases]
        return min(values) if values else math.nan


def centred_bank(point, unit):
    """Fixed C1 that puts the typical ZVS capacitance at CENTRE with the trim at its reset code."""
    supply, ron_scale, _ = SWITCH_CORNERS["tt"]
    shunt = zvs_shunt(point.circuit(supply, 1.0, point.on_fraction, ron_scale, trim=point.reset_trim))
    if shunt is None:
        raise SizingError("no ZVS at typical with the trim at its reset code")
    bank = Bank(0.0, unit)
    fixed = bank.fixed_for(shunt, CENTRE, "tt", point.width_mm)
    if fixed <= 0:
        raise SizingError(f"the switch and bank alone exceed the typical ZVS capacitance ({shunt * 1e12:.2f} pF)")
    return Bank(fixed, unit)


def evaluate(point, unit=0.12e-12):
    try:
        bank = centred_bank(point, unit)
    except SizingError as error:
        return Outcome(point, None, [], failures=[str(error)])
    outcome = Outcome(point, bank, [evaluate_case(point, bank, *case) for case in cases()])
    typical = next(case for case in outcome.cases if case.key == f"tt/1/{point.on_fraction:.2f}")
    outcome.ptot_mw = typical.shares["pdc_mw"] + point.driver_mw() + LOGIC_MW

    # H2 again with the inductors' Q at 12 at 2f0, that is twice their f0 ESR
    stage = Stage(replace(point), bank, "tt", 1.0, point.on_fraction)
    lossy = replace(stage.circuit(typical.code, typical.trim), q_inductor=6.0)
    outcome.h2_q12 = solve(lossy).h2_dbc

    failures = outcome.failures
    outside = [case.key for case in outcome.cases if not 1 <= case.code <= 14]
    if outside:
        failures.append(f"code outside 1..14 at {len(outside)} cases")
    far = [case.key for case in outcome.cases if case.forced_zvs < 0 or abs(case.code - case.forced_zvs) > 1]
    if far:
        failures.append(f"code off the ZVS code at {len(far)} cases")
    falling = [case.key for case in outcome.cases if not case.rising]
    if falling:
        failures.append(f"turn-on voltage not rising with code at {len(falling)} cases")
    humps = [case.key for case in outcome.cases if not case.hump]
    if humps:
        failures.append(f"more than one off-state hump at {len(humps)} cases")
    if outcome.worst("pout") < POUT_MIN:
        failures.append(f"Pout {outcome.worst('pout'):.2f} dBm")
    if outcome.worst("efficiency") < DE_MIN:
        failures.append(f"DE {100 * outcome.worst('efficiency'):.1f} %")
    vpk = max(case.vpk for case in outcome.cases)
    if vpk > VPK_MAX:
        failures.append(f"vpk {vpk:.2f} V")
    if typical.h2 > H2_MAX:
        failures.append(f"H2 {typical.h2:.1f} dBc")
    if outcome.ptot_mw > PTOT_MAX:
        failures.append(f"ptot {outcome.ptot_mw:.1f} mW")
    return outcome


GRID = {
    "resistance": (3.5, 4.0, 4.5),
    "quality": (2.5,),
    "excess": (1.8, 2.0),
    "pi_margin": (1.05,),
    "trap": (0.2e-9,),
    "width_mm": (1.5,),
    "trap_node": ("a",),
    "on_fraction": (0.50, 0.54),
    "trim_step": (0.08, 0.10, 0.12),
    "trim_switch": (8.0,),
    "trim_off": (0.15,),
}


def score(outcome):
    """Fewest misses first, then the worst case's Pout."""
    return (-len(outcome.failures), outcome.worst("pout") if outcome.cases else -100.0)


def run(grid=GRID, workers=2):
    points = [Point(**dict(zip(grid, values))) for values in itertools.product(*grid.values())]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(evaluate, points))
    return sorted(outcomes, key=score, reverse=True)


def _row(outcome):
    p = outcome.point
    if not outcome.cases:
        return (f"| {p.resistance:g} | {p.excess:g} | {p.on_fraction:g} | {p.trim_step:g} | - | - | - | - | - | - | - | "
                f"{'; '.join(outcome.failures)} |")
    codes = [case.code for case in outcome.cases]
    trims = sorted({case.trim for case in outcome.cases})
    typical = next(case for case in outcome.cases if case.key == f"tt/1/{p.on_fraction:.2f}")
    return ("| " + " | ".join([
        f"{p.resistance:g}", f"{p.excess:g}", f"{p.on_fraction:g}", f"{p.trim_step:g}",
        f"{outcome.bank.fixed * 1e12:.2f}", f"{min(codes)}-{max(codes)}", ",".join(map(str, trims)),
        f"{typical.pout:.2f}", f"{outcome.worst('pout'):.2f}", f"{100 * outcome.worst('efficiency'):.1f}",
        f"{max(case.vpk for case in outcome.cases):.2f}", "; ".join(outcome.failures) or "none"]) + " |")


def table(outcomes, rows=12):
    head = ("| R ohm | X/R | on-fraction | trim step | C1 fixed pF | codes | trims | Pout tt dBm | Pout worst dBm | "
            "DE worst % | vpk V | misses |")
    return "\n".join([head, "|" + "---|" * (head.count("|") - 1)] + [_row(outcome) for outcome in outcomes[:rows]])


def cases_table(outcome):
    head = "| case | trim | code | forced ZVS code | Pout dBm | DE % | H2 dBc | vpk V |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for case in outcome.cases:
        lines.append(f"| {case.key} | {case.trim} | {case.code} | {case.forced_zvs} | {case.pout:.2f} | "
                     f"{100 * case.efficiency:.1f} | {case.h2:.1f} | {case.vpk:.2f} |")
    return "\n".join(lines)


def shares_table(outcome):
    names = ["load", "switch", "choke", "L2", "La", "Cm", "Lb", "Lt"]
    head = "| corner (MIM 1, nominal on-fraction) | " + " | ".join(names) + " | H2 dBc |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for case in outcome.cases:
        if case.mim == 1.0 and abs(case.fraction - outcome.point.on_fraction) < 1e-9:
            shares = " | ".join(f"{100 * case.shares.get(name, 0.0):.1f}" for name in names)
            lines.append(f"| {case.corner} | {shares} | {case.h2:.1f} |")
    return "\n".join(lines)


def main(path=None):
    from .netlist import POINT, UNIT

    outcomes = run()
    passing = sum(not outcome.failures for outcome in outcomes)
    design = evaluate(POINT, UNIT)
    report = (
        "Generated by `make study` (pa_design/study.py); do not edit. Figures are from the model: the periodic\n"
        "steady state of the lossy network with an ideal switch (pa_design/network.py), with Ron per switch corner\n"
        "from the kit. Every point is calibrated at each of its 36 cases (4 switch corners x MIM 0.885, 1 and 1.115 x\n"
        "on-fraction -0.03, 0 and +0.03) by the calibration's own rule: the lowest trim at which a full C1 SAR finds its crossing, searched\n"
        "over trims 0, 2, then 1 or 3, with trim 2's result restored when trim 1 has none.\n\n"
        f"{len(outcomes)} points, {passing} meet every check. Best 12, fewest misses first:\n\n{table(outcomes)}\n\n"
        f"## Design point\n\nThe design point in spice/pa_out.spice:\n\n{table([design])}\n\n"
        f"H2 at typical with the inductors at Q 12 at 2f0: {design.h2_q12:.1f} dBc. "
        f"Total supply power at typical: {design.ptot_mw:.1f} mW.\n\n"
        f"Share of the drain supply's power (%), by element, at each switch corner:\n\n{shares_table(design)}\n\n"
        f"Every case of the design point:\n\n{cases_table(design)}\n")
    if path:
        with open(path, "w") as handle:
            handle.write(report)
    print(report)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
