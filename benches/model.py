import concurrent.futures
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa_design import decks, measure  # noqa: E402
from pa_design.classe import SizingError  # noqa: E402
from pa_design.match import node_branches  # noqa: E402
from pa_design.netlist import MIM_AREA, MIM_GROWTH, POINT, mim_squares  # noqa: E402
from pa_design.network import SwitchTable, solve_switched  # noqa: E402

FREQUENCY = 2.44e9
# the row model's words: codes 4, 8 and 12 at trim 1
ROW_TRIM = 1
CODES = (4, 8, 12)
TRIMS = range(4)
# the calibration at each corner: the trims its rule tries, in order, and the code each SAR ends at,
# from the cal bench (run cal4 of commit dd77966; at tt, run cal_tt of commit 8925cec, where trim 2
# ends at 8 or 9, which have the same trials). the words compared are every SAR's four trials and
# the calibrated word; a SAR's end is one of its trials unless it is 0, and then the code moves on
# to 8 without setting 0
SEARCHES = {
    "tt": ((0, 0), (2, 9), (1, 5)),
    "ss_hot": ((0, 1),),
    "ss_cold": ((0, 0), (2, 0), (3, 0)),
    "ff_cold": ((0, 0), (2, 0), (3, 12)),
}
GATES = 19
# drain voltages of the switch table: from below the lowest turn-on valley to above the highest peak,
# close where the channel pinches off on the turn-off edge
DRAINS = (-0.4, -0.3, -0.2, -0.1, -0.05, 0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
          1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.5)
POINTS = 400
PERIODS = 20
TRIM_RUN = "40n"
WIRE = re.compile(r"(?im)^cw_drain\s+drain\s+vss\s+(\S+)")


def search_words(searches):
    """Every trial of the SARs of `searches`, then the calibrated word, in order, each once."""
    words = []
    for trim, end in searches:
        for bit in (3, 2, 1, 0):
            words.append((trim, end >> (bit + 1) << (bit + 1) | 1 << bit))
    words.append(searches[-1])
    return list(dict.fromkeys(words))


def corner_words(corner):
    row = [(ROW_TRIM, code) for code in CODES]
    return row, search_words(SEARCHES[corner])


# AC and DC runs of the blocks

def drain_node(code):
    """Switch held off, bank at `code` and sense divider on one drain, driven by an AC source at VD."""
    bits = " ".join("bit_high" if code >> bit & 1 else "0" for bit in range(4))
    return [f"* drain node at code {code}",
            f"vdrain{code} drain{code} 0 dc {{vdrain}} ac 1",
            f"xsw{code} drain{code} 0 0 pa_sw",
            f"xbank{code} drain{code} {bits} vd bit_high 0 pa_bank",
            f"xsense{code} drain{code} sns{code} ref{code} 0 vd bit_high 0 pa_sense",
            "* est. wire, as in pa_core",
            f"cw_drain{code} drain{code} 0 {wire_capacitance()}",
            ""]


def wire_capacitance():
    found = WIRE.search((Path.cwd() / "spice" / "pa_core.spice").read_text())
    if not found:
        raise RuntimeError("spice/pa_core.spice has no cw_drain estimate")
    return found[1]


def gate_bias(index):
    return f"{{vdd*{index}/{GATES - 1}}}"


def blocks_deck(folder, mim_side, codes):
    body = ["vbit bit_high 0 {vdd}",
            "vvd vd 0 {vdrain}",
            ""]
    # the switch over gate and drain voltage, one copy at each pair
    for gate in range(GATES):
        body += [f"* switch at gate bias {gate}",
                 f"vgate{gate} gate{gate} 0 dc {gate_bias(gate)} ac 1"]
        for drain, level in enumerate(DRAINS):
            body += [f"vprobe{gate}_{drain} probe{gate}_{drain} 0 {level}",
                     f"xsw_{gate}_{drain} probe{gate}_{drain} gate{gate} 0 pa_sw"]
        body.append("")
    for code in codes:
        body += drain_node(code)
    omega = f"(2 * pi * {FREQUENCY:g})"
    pairs = [(gate, drain) for gate in range(GATES) for drain in range(len(DRAINS))]
    body += ["* one MIM square of C2's size",
             "vmim mim 0 dc 0 ac 1",
             f"xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side:.2f} l={mim_side:.2f}",
             "",
             ".control",
             "set num_threads=1",
             # both analyses before any print, so that a solver's note cannot split a printed line
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             *(f"let cgd{gate}_{drain}_f = imag(i(vprobe{gate}_{drain})) / {omega}" for gate, drain in pairs),
             *(f"let c{code}_f = imag(-i(vdrain{code})) / {omega}" for code in codes),
             *(f"let loss{code}_s = real(-i(vdrain{code}))" for code in codes),
             f"let mim_f = imag(-i(vmim)) / {omega}",
             "op",
             *(f"let g{gate}_{drain}_s = -i(vprobe{gate}_{drain}) / ({DRAINS[drain]})" for gate, drain in pairs),
             *("print " + " ".join(f"g{gate}_{drain}_s" for drain in range(len(DRAINS))) for gate in range(GATES)),
             "setplot ac1",
             *("print " + " ".join(f"cgd{gate}_{drain}_f" for drain in range(len(DRAINS))) for gate in range(GATES)),
             "print " + " ".join(f"c{code}_f loss{code}_s" for code in codes) + " mim_f",
             ".endc"]
    return decks.write(folder, "blocks", "blocks: switch, drain node and MIM for the model bench", "\n".join(body))


def block_figures(folder, codes):
    """The switch table, the MIM's scale against nominal, and the drain node's capacitance and loss at each code."""
    _, mim_side = mim_squares(POINT.tank_c)
    found = decks.figures(decks.simulate(blocks_deck(folder, mim_side, codes)))
    pairs = [(gate, drain) for gate in range(GATES) for drain in range(len(DRAINS))]
    names = ["mim_f", *(f"g{gate}_{drain}_s" for gate, drain in pairs), *(f"cgd{gate}_{drain}_f" for gate, drain in pairs),
             *(f"c{code}_f" for code in codes), *(f"loss{code}_s" for code in codes)]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the block deck printed no {', '.join(missing[:5])}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = SwitchTable(tuple(np.linspace(0, vdd, GATES)), DRAINS,
                        tuple(tuple(found[f"g{gate}_{drain}_s"] for drain in range(len(DRAINS))) for gate in range(GATES)),
                        tuple(tuple(found[f"cgd{gate}_{drain}_f"] for drain in range(len(DRAINS))) for gate in range(GATES)))
    shunts = {code: (found[f"c{code}_f"], found[f"loss{code}_s"]) for code in codes}
    return table, found["mim_f"] / (MIM_AREA * (mim_side + MIM_GROWTH) ** 2), shunts


def trim_deck(folder):
    """pa_ltrim alone at each trim, driven from node a (port 1) and from the 50 ohm node (port 2)."""
    body = ["vsupply supply 0 {vdd}",
            "vvd vd 0 {vdrain}",
            ""]
    for trim in TRIMS:
        bits = " ".join("supply" if trim >> bit & 1 else "0" for bit in range(2))
        for port in (1, 2):
            name = f"t{trim}p{port}"
            body += [f"* trim {trim}, port {port} driven",
                     f"va_{name} a_{name} 0 dc 0 ac {1 if port == 1 else 0}",
                     f"vb_{name} b_{name} 0 dc 0 ac {1 if port == 2 else 0}",
                     f"x{name} a_{name} b_{name} {bits} vd supply 0 pa_ltrim",
                     ""]
    names = []
    lets = []
    for trim in TRIMS:
        for row, column, source in ((1, 1, "va_t{}p1"), (2, 1, "vb_t{}p1"), (1, 2, "va_t{}p2"), (2, 2, "vb_t{}p2")):
            name = f"y{row}{column}_t{trim}"
            lets += [f"let {name}_re = real(-i({source.format(trim)}))", f"let {name}_im = imag(-i({source.format(trim)}))"]
            names += [f"{name}_re", f"{name}_im"]
    body += [".control",
             "set num_threads=1",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             *lets,
             "print " + " ".join(names),
             ".endc"]
    return decks.write(folder, "trim", "trim: pa_ltrim two-port at each trim code for the model bench", "\n".join(body))


def trim_admittances(folder):
    found = decks.figures(decks.simulate(trim_deck(folder)))
    result = {}
    for trim in TRIMS:
        matrix = np.zeros((2, 2), dtype=complex)
        for row in (1, 2):
            for column in (1, 2):
                name = f"y{row}{column}_t{trim}"
                if f"{name}_re" not in found or f"{name}_im" not in found:
                    raise RuntimeError(f"the trim deck printed no {name}")
                matrix[row - 1, column - 1] = found[f"{name}_re"] + 1j * found[f"{name}_im"]
        result[trim] = matrix
    return result


def trim_drive_deck(folder, name, trim, node_a, node_b):
    """pa_ltrim at `trim` with its bits through kit buffers, as in the pa bench, and nodes a and b driven at f0
    with the phasors `node_a` and `node_b` from rest, as long as the pa bench runs."""
    body = ["vsupply supply 0 {vdd}",
            "vvd vd 0 {vdrain}",
            f"vt0 t0_src 0 {{vdd*{trim & 1}}}",
            f"vt1 t1_src 0 {{vdd*{trim >> 1 & 1}}}",
            "xbt0 t0_src 0 0 supply supply t0 sky130_fd_sc_hd__buf_2",
            "xbt1 t1_src 0 0 supply supply t1 sky130_fd_sc_hd__buf_2",
            # a phasor p stands for |p| cos(w t + arg p), which is a sine 90 degrees ahead
            f"va a 0 sin(0 {abs(node_a):.6g} {FREQUENCY:g} 0 0 {math.degrees(np.angle(node_a)) + 90:.4f})",
            f"vb b 0 sin(0 {abs(node_b):.6g} {FREQUENCY:g} 0 0 {math.degrees(np.angle(node_b)) + 90:.4f})",
            "xtrim a b t0 t1 vd supply 0 pa_ltrim",
            f".tran 1p {TRIM_RUN} 0 2p",
            ".control",
            "set num_threads=1",
            "run",
            "let ia = -i(va)",
            "let ib = -i(vb)",
            f"wrdata {name}.dat v(a) v(b) ia ib",
            ".endc"]
    return decks.write(folder, name, f"{name}: pa_ltrim at trim {trim} driven at the model's node voltages", "\n".join(body))


def trim_network(matrix, mim, match):
    """The trim two-port, with Cm's fixed part, in the solver's form at f0: each port's shunt susceptance taken
    out of La (node a) and Lb (node b), and a series Cm and ESR that give node a the two-port's own input
    admittance with the network's node-b load behind it."""
    omega = 2 * math.pi * FREQUENCY
    two_port = with_fixed(matrix, mim)
    susceptance_a = (two_port[0, 0] + two_port[0, 1]).imag / omega
    susceptance_b = (two_port[1, 1] + two_port[1, 0]).imag / omega
    load = node_b_load(match)
    entry = two_port[0, 0] - two_port[0, 1] * two_port[1, 0] / (two_port[1, 1] + load)

    la = 1 / (1 / match.la - omega**2 * susceptance_a)
    lb = 1 / (1 / match.lb - omega**2 * susceptance_b)
    if la <= 0 or lb <= 0:
        raise RuntimeError("the trim's shunt capacitance outweighs La or Lb")
    folded = replace(match, la=la, lb=lb)
    series = 1 / (entry - 1j * omega * susceptance_a) - 1 / node_b_load(folded)
    # the two-port's shunt conductances are not in the solver, so their loss lands in the ESR
    return {"match": replace(folded, cm=-1 / (omega * series.imag), cm_esr=series.real),
            "shunt_a": susceptance_a, "shunt_b": susceptance_b,
            "loss_a": (two_port[0, 0] + two_port[0, 1]).real, "loss_b": (two_port[1, 1] + two_port[1, 0]).real}


def with_fixed(matrix, mim):
    omega = 2 * math.pi * FREQUENCY
    fixed, _ = POINT.trim_sections()
    return matrix + 1j * omega * mim * fixed * np.array([[1, -1], [-1, 1]])


def node_b_load(match):
    _, at_b, _ = node_branches(match, FREQUENCY)
    return sum(1 / branch for branch in at_b) + 1 / match.load


# transistor runs

def pa_run(folder, name, parameters, drain_supply, bench="model", probes=None):
    """The pa bench's printed figures, its Pout, and the last carrier period of the gate and each of `probes`
    (name and vector) at the model's steps."""
    probes = {"gate": "v(xcore.gate)", **(probes or {})}
    path = decks.write_bench("pa", folder, name, parameters, bench, list(probes.values()))
    return pa_figures(decks.simulate(path), folder / f"{name}.dat", drain_supply, probes)


def pa_figures(text, data, drain_supply, probes):
    found = decks.figures(text)
    if "on_fraction" not in found:
        raise RuntimeError(f"{data.stem} printed no on_fraction")
    names = ["out", "idrain", "isupply", *probes]
    time, columns = measure.read_columns(data, names)
    figures = measure.stage_figures(time, columns["out"], columns["idrain"], FREQUENCY, PERIODS, drain_supply)

    # last carrier period, at the model's steps
    instants = time[-1] - (1 - np.linspace(0, 1, POINTS + 1)) / FREQUENCY
    periods = {name: np.interp(instants, time, columns[name]) for name in names[3:]}
    return found, figures["pout_dbm"], periods


def word_run(folder, trim, code, drain_supply):
    """pa_run at one word, written as the gap bench writes it, so that a word both benches need is run once."""
    text, data = decks.run_word(folder, trim, code, "model")
    return pa_figures(text, data, drain_supply, {"gate": "v(xcore.gate)"})


# the model

def model_circuit(drain_supply, mim, on_fraction, shunt, network):
    """The design point's network with the trim folded in, C1 the drain node's capacitance with its loss as an
    ESR; the switch is added by solve_switched."""
    capacitance, loss = shunt
    omega = 2 * math.pi * FREQUENCY
    circuit = POINT.circuit(drain_supply=drain_supply, mim=mim, on_fraction=on_fraction, shunt=capacitance)
    # the drain loss grows about as f squared, so it enters as C1's series resistance
    return replace(circuit, match=network["match"], shunt_esr=loss / (omega * capacitance) ** 2)


def node_voltages(result, network, matrix, mim, match):
    """Phasors at node a and at the 50 ohm node of the real two-port, from the solution of the folded network."""
    folded = network["match"]
    period = 1 / FREQUENCY
    output = 2 * np.trapezoid(result.output * np.exp(-2j * math.pi * result.time / period), result.time) / period
    _, _, series = node_branches(folded, FREQUENCY)
    node_a = output * (1 + series * node_b_load(folded))
    two_port = with_fixed(matrix, mim)
    return node_a, -two_port[1, 0] * node_a / (two_port[1, 1] + node_b_load(match))


def large_signal(folder, name, trim, matrix, node_a, node_b):
    """The two-port with each port's extra fundamental current, from a transient run with buffered bits at the
    model's node voltages, added as a shunt admittance at that port."""
    path = trim_drive_deck(folder, name, trim, node_a, node_b)
    decks.simulate(path)
    time, columns = measure.read_columns(folder / f"{name}.dat", ["a", "b", "ia", "ib"])
    phasors = {key: measure.harmonic(time, columns[key], FREQUENCY, 1, PERIODS) for key in columns}
    voltages = np.array([phasors["a"], phasors["b"]])
    extra = np.array([phasors["ia"], phasors["ib"]]) - matrix @ voltages
    return matrix + np.diag(extra / voltages)


def model_word(folder, trim, code, drain_supply, blocks, matrices, run):
    """Model Pout at one word: the switch from its table at the gate of the transistor run, the drain node at
    the code, and the trim as a two-port taken at the node voltages of a first solution with buffered bits."""
    table, mim, shunts = blocks
    found, _, periods = run
    match = POINT.circuit(mim=mim).match
    gate = periods["gate"]
    network = trim_network(matrices[trim], mim, match)
    first, passes = solve_switched(model_circuit(drain_supply, mim, found["on_fraction"], shunts[code], network), gate, table)
    node_a, node_b = node_voltages(first, network, matrices[trim], mim, match)
    held = large_signal(folder, f"trim_t{trim}_c{code}", trim, matrices[trim], node_a, node_b)
    network = trim_network(held, mim, match)
    result, more = solve_switched(model_circuit(drain_supply, mim, found["on_fraction"], shunts[code], network), gate, table)
    return {"result": result, "first": first, "passes": passes + more, "node_a": node_a}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drain_supply = float(os.environ["SIGNOFF_VDRAIN"])
    corner = os.environ["SIGNOFF_CORNER"]
    row, searched = corner_words(corner)
    words = list(dict.fromkeys(row + searched))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(block_figures, folder, sorted({code for _, code in words}))
        trims = pool.submit(trim_admittances, folder)
        runs = {word: pool.submit(word_run, folder, *word, drain_supply) for word in words}
        blocks, matrices = blocks.result(), trims.result()
        runs = {word: run.result() for word, run in runs.items()}
        models = {word: pool.submit(model_word, folder, *word, drain_supply, blocks, matrices, runs[word]) for word in words}
        models = {word: model.result() for word, model in models.items()}

    table, mim, shunts = blocks
    print(f"ron_ohm = {1 / table.at([table.gates[-1]], [0.01])[0][0]:.4g}")
    print(f"cgd_off_pf = {table.at([0.0], [0.01])[1][0] * 1e12:.4g}")
    print(f"mim_scale = {mim:.4g}")
    errors = {}
    for trim, code in words:
        found, pout, _ = runs[trim, code]
        model = models[trim, code]
        value, first = model["result"].pout_dbm, model["first"].pout_dbm
        if not (math.isfinite(value) and math.isfinite(pout)):
            raise RuntimeError(f"no output power at trim {trim}, code {code}")
        errors[trim, code] = value - pout
        tag = f"t{trim}_c{code}"
        print(f"shunt_{tag}_pf = {shunts[code][0] * 1e12:.4g}")
        print(f"on_fraction_{tag} = {found['on_fraction']:.4g}")
        print(f"node_a_{tag}_v = {abs(model['node_a']):.4g}")
        print(f"passes_{tag} = {model['passes']}")
        print(f"pout_model_ac_trim_{tag}_dbm = {first:.4g}")
        print(f"pout_model_{tag}_dbm = {value:.4g}")
        print(f"pout_tx_{tag}_dbm = {pout:.4g}")
        print(f"err_{tag}_db = {value - pout:+.3f}")
    print(f"err_db = {max(abs(errors[word]) for word in row):.3g}")
    worst = max(searched, key=lambda word: abs(errors[word]))
    print(f"err_words_db = {abs(errors[worst]):.3g}")
    print(f"err_words_trim = {worst[0]}")
    print(f"err_words_code = {worst[1]}")


if __name__ == "__main__":
    decks.main_or_exit(main)
