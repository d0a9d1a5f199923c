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
from pa_design.netlist import MIM_AREA, MIM_GROWTH, POINT, mim_squares  # noqa: E402
from pa_design.network import gated_switch, solve  # noqa: E402

CODES = (4, 8, 12)
FREQUENCY = 2.44e9
PROBE = 0.01
BIASES = 19
POINTS = 400
WIRE = re.compile(r"(?im)^cw_drain\s+drain\s+vss\s+(\S+)")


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
    return f"{{vdd*{index}/{BIASES - 1}}}"


def blocks_deck(folder, mim_side, codes=CODES):
    body = ["vbit bit_high 0 {vdd}",
            "vvd vd 0 {vdrain}",
            ""]
    # switch tabulated at a small drain voltage, as at turn-on; at turn-off the drain is already
    # 0.15 to 0.7 V, where the table overstates the channel current
    for index in range(BIASES):
        body += [f"* switch at gate bias {index}, small drain voltage",
                 f"vgate{index} gate{index} 0 dc {gate_bias(index)} ac 1",
                 f"vprobe{index} probe{index} 0 {PROBE}",
                 f"xsw_gate{index} probe{index} gate{index} 0 pa_sw",
                 ""]
    for code in codes:
        body += drain_node(code)
    omega = f"(2 * pi * {FREQUENCY:g})"
    body += ["* one MIM square of C2's size",
             "vmim mim 0 dc 0 ac 1",
             f"xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side:.2f} l={mim_side:.2f}",
             "",
             ".control",
             "set num_threads=1",
             "op",
             *(f"let g{index}_s = -i(vprobe{index}) / {PROBE}" for index in range(BIASES)),
             "print " + " ".join(f"g{index}_s" for index in range(BIASES)),
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             *(f"let cgd{index}_f = imag(i(vprobe{index})) / {omega}" for index in range(BIASES)),
             *(f"let c{code}_f = imag(-i(vdrain{code})) / {omega}" for code in codes),
             *(f"let loss{code}_s = real(-i(vdrain{code}))" for code in codes),
             f"let mim_f = imag(-i(vmim)) / {omega}",
             "print " + " ".join(f"cgd{index}_f" for index in range(BIASES)),
             "print " + " ".join(f"c{code}_f loss{code}_s" for code in codes) + " mim_f",
             ".endc"]
    return decks.write(folder, "blocks", "blocks: switch, drain node and MIM for the model bench", "\n".join(body))


def pa_run(folder, name, parameters, drain_supply, bench="model", probes=None):
    """The pa bench's printed figures, its Pout, and the last carrier period of the gate and each of `probes`
    (name and vector) at the model's steps."""
    probes = {"gate": "v(xcore.gate)", **(probes or {})}
    path = decks.write_bench("pa", folder, name, parameters, bench, list(probes.values()))
    found = decks.figures(decks.simulate(path))
    if "on_fraction" not in found:
        raise RuntimeError(f"{path.name} printed no on_fraction")
    names = ["out", "idrain", "isupply", *probes]
    time, columns = measure.read_columns(folder / f"{name}.dat", names)
    figures = measure.stage_figures(time, columns["out"], columns["idrain"], FREQUENCY, 20, drain_supply)

    # last carrier period, at the model's steps
    instants = time[-1] - (1 - np.linspace(0, 1, POINTS + 1)) / FREQUENCY
    periods = {name: np.interp(instants, time, columns[name]) for name in names[3:]}
    return found, figures["pout_dbm"], periods


def transistor_run(folder, code, drain_supply):
    found, pout, periods = pa_run(folder, f"pa_code{code}", {"code": code}, drain_supply)
    return pout, found["on_fraction"], periods["gate"]


def block_figures(folder, codes=CODES):
    _, mim_side = mim_squares(POINT.tank_c)
    found = decks.figures(decks.simulate(blocks_deck(folder, mim_side, codes)))
    names = ["mim_f", *(f"g{index}_s" for index in range(BIASES)), *(f"cgd{index}_f" for index in range(BIASES)),
             *(f"c{code}_f" for code in codes), *(f"loss{code}_s" for code in codes)]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the block deck printed no {', '.join(missing)}")
    switch = {"conductance": [found[f"g{index}_s"] for index in range(BIASES)],
              "transcapacitance": [found[f"cgd{index}_f"] for index in range(BIASES)]}
    shunts = {code: (found[f"c{code}_f"], found[f"loss{code}_s"]) for code in codes}
    return switch, found["mim_f"] / (MIM_AREA * (mim_side + MIM_GROWTH) ** 2), shunts


def model_circuit(drain_supply, mim, on_fraction, switch, shunt, gate):
    """C1 with the drain node's loss as its ESR, and the switch driven by the transistor stage's own gate waveform."""
    capacitance, loss = shunt
    omega = 2 * math.pi * FREQUENCY
    ron = 1 / switch["conductance"][-1]
    circuit = POINT.circuit(drain_supply=drain_supply, mim=mim, on_fraction=on_fraction, ron_scale=ron / POINT.ron, shunt=capacitance)
    bias = np.linspace(0, float(os.environ["SIGNOFF_VDD"]), BIASES)
    conductance, injection = gated_switch(gate, 1 / FREQUENCY, bias, switch["conductance"], switch["transcapacitance"])
    # the drain loss grows about as f squared, so it enters as C1's series resistance
    return replace(circuit, shunt_esr=loss / (omega * capacitance) ** 2, conductance=conductance, injection=injection)


def model_pout(drain_supply, mim, on_fraction, switch, shunt, gate):
    return solve(model_circuit(drain_supply, mim, on_fraction, switch, shunt, gate)).pout_dbm


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drain_supply = float(os.environ["SIGNOFF_VDRAIN"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(block_figures, folder)
        runs = {code: pool.submit(transistor_run, folder, code, drain_supply) for code in CODES}
        switch, mim, shunts = blocks.result()
        transistor = {code: run.result() for code, run in runs.items()}

    print(f"ron_ohm = {1 / switch['conductance'][-1]:.4g}")
    print(f"cgd_off_pf = {switch['transcapacitance'][0] * 1e12:.4g}")
    print(f"mim_scale = {mim:.4g}")
    errors = []
    for code in CODES:
        pout, on_fraction, gate = transistor[code]
        model = model_pout(drain_supply, mim, on_fraction, switch, shunts[code], gate)
        if not (math.isfinite(model) and math.isfinite(pout)):
            raise RuntimeError(f"no output power at code {code}")
        errors.append(abs(model - pout))
        print(f"shunt_code{code}_pf = {shunts[code][0] * 1e12:.4g}")
        print(f"on_fraction_code{code} = {on_fraction:.4g}")
        print(f"pout_model_code{code}_dbm = {model:.4g}")
        print(f"pout_tx_code{code}_dbm = {pout:.4g}")
    print(f"err_db = {max(errors):.3g}")


if __name__ == "__main__":
    decks.main_or_exit(main)
