import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model  # noqa: E402
from pa_design import decks  # noqa: E402
from pa_design.netlist import POINT  # noqa: E402

CODES = range(16)
TRIMS = range(4)
RUN_CODE = 8
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS = {"v_on mV": "v_on", "v_start mV": "v_start", "Pout dBm": "pout"}
POUT_LIMIT = 0.5
CODE_LIMIT = 1
ROW = re.compile(r"^\|(.*)\|\s*$")
MAP_LABEL = re.compile(r"signoff run on (\S+?);")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class MapError(ValueError):
    pass


# transistor and AC runs at one corner

def rising_value(times, gate, level, values):
    """`values` where `gate` last rises through `level` in the period, linearly between samples."""
    below = np.nonzero((gate[:-1] < level) & (gate[1:] >= level))[0]
    if not len(below):
        raise RuntimeError(f"the gate never rises through {level:.3f} V in the period")
    index = below[-1]
    share = (level - gate[index]) / (gate[index + 1] - gate[index])
    return values[index] + share * (values[index + 1] - values[index])


def transistor_runs(folder, drain_supply):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(model.block_figures, folder, CODES)
        trims = pool.submit(model.trim_admittances, folder)
        runs = {trim: pool.submit(model.pa_run, folder, f"pa_trim{trim}", {"code": RUN_CODE, "trim": trim}, drain_supply,
                                  "map_model", {"drain": "v(drain)", "vdd": "v(vdd)"}) for trim in TRIMS}
        blocks, matrices = blocks.result(), trims.result()
        runs = {trim: run.result() for trim, run in runs.items()}
        models = {(trim, code): pool.submit(model.model_word, folder, trim, code, drain_supply, blocks, matrices, runs[trim])
                  for trim in TRIMS for code in CODES}
        return blocks, matrices, runs, {word: job.result() for word, job in models.items()}


def run_corner():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drain_supply = float(os.environ["SIGNOFF_VDRAIN"])
    blocks, matrices, runs, models = transistor_runs(folder, drain_supply)
    table, mim, shunts = blocks

    print(f"ron_ohm = {1 / table.at([table.gates[-1]], [0.01])[0][0]:.4g}")
    print(f"mim_scale = {mim:.4g}")
    for code in CODES:
        print(f"shunt_c{code}_pf = {shunts[code][0] * 1e12:.4g}")
        print(f"loss_c{code}_ms = {shunts[code][1] * 1e3:.4g}")
    for trim in TRIMS:
        found, pout, periods = runs[trim]
        network = model.trim_network(matrices[trim], mim, POINT.circuit(mim=mim).match)
        ideal_cm, ideal_esr = POINT.series_cm(trim, mim)
        gate, drain = periods["gate"], periods["drain"]
        start_level = periods["vdd"][-1] / 10
        threshold = found["vth_sw_v"]
        times = np.linspace(0, 1 / model.FREQUENCY, len(gate))
        print(f"cm_t{trim}_pf = {network['match'].cm * 1e12:.4g}")
        print(f"cm_esr_t{trim}_ohm = {network['match'].cm_esr:.4g}")
        print(f"cm_ideal_t{trim}_pf = {ideal_cm * 1e12:.4g}")
        print(f"cm_esr_ideal_t{trim}_ohm = {ideal_esr:.4g}")
        print(f"shunt_a_t{trim}_ff = {network['shunt_a'] * 1e15:.4g}")
        print(f"shunt_b_t{trim}_ff = {network['shunt_b'] * 1e15:.4g}")
        print(f"loss_a_t{trim}_us = {network['loss_a'] * 1e6:.4g}")
        print(f"loss_b_t{trim}_us = {network['loss_b'] * 1e6:.4g}")
        print(f"on_fraction_t{trim} = {found['on_fraction']:.4g}")
        print(f"vth_t{trim}_v = {threshold:.4g}")
        print(f"pout_tx_t{trim}_dbm = {pout:.4g}")
        print(f"v_start_tx_t{trim}_mv = {found['v_start_mv']:.4g}")
        print(f"v_on_tx_t{trim}_mv = {found['v_on_mv']:.4g}")
        print(f"v_start_tx_period_t{trim}_mv = {1e3 * rising_value(times, gate, start_level, drain):.4g}")

        waveforms = [times, gate, drain]
        for code in CODES:
            result = models[trim, code]["result"]
            if not math.isfinite(result.pout_dbm):
                raise RuntimeError(f"no model output power at trim {trim}, code {code}")
            print(f"pout_model_t{trim}_c{code}_dbm = {result.pout_dbm:.4g}")
            print(f"pout_model_ac_trim_t{trim}_c{code}_dbm = {models[trim, code]['first'].pout_dbm:.4g}")
            print(f"v_start_model_t{trim}_c{code}_mv = {1e3 * rising_value(result.time, gate, start_level, result.drain):.4g}")
            print(f"v_on_model_t{trim}_c{code}_mv = {1e3 * rising_value(result.time, gate, threshold, result.drain):.4g}")
            waveforms.append(result.drain)
        # one period of the transistor run's gate and drain and the model's drain at every code, for reading
        np.savetxt(folder / f"drain_t{trim}.txt", np.column_stack(waveforms), fmt="%.6g",
                   header="time gate drain_tx " + " ".join(f"drain_model_c{code}" for code in CODES))


# comparison with the code map

def read_map(text, corners):
    """The code map's v_on, v_start and Pout for each (corner, trim, code) of `corners`, every one required."""
    sections = {}
    corner = None
    header = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("## "):
            corner = line[3:].strip()
            if corner in sections:
                raise MapError(f"line {number}: corner {corner} appears twice")
            sections[corner] = {}
            header = None
            continue
        match = ROW.match(line)
        if not match or corner is None:
            continue
        cells = [cell.strip() for cell in match[1].split("|")]
        if header is None:
            header = cells
            missing = [title for title in ("trim", "code", *COLUMNS) if title not in header]
            if missing:
                raise MapError(f"line {number}: the {corner} table has no {', '.join(missing)} column")
            continue
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        if len(cells) != len(header):
            raise MapError(f"line {number}: {len(cells)} cells against {len(header)} columns")
        row = dict(zip(header, cells))
        try:
            key = (int(row["trim"]), int(row["code"]))
            values = {name: float(row[title]) for title, name in COLUMNS.items()}
        except ValueError:
            raise MapError(f"line {number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise MapError(f"line {number}: a value is not finite")
        if key in sections[corner]:
            raise MapError(f"line {number}: {corner} trim {key[0]} code {key[1]} appears twice")
        sections[corner][key] = values

    table = {}
    for corner in corners:
        if corner not in sections:
            raise MapError(f"the code map has no section for {corner}")
        missing = [key for key in ((trim, code) for trim in TRIMS for code in CODES) if key not in sections[corner]]
        if missing:
            raise MapError(f"the code map's {corner} section has no trim {missing[0][0]} code {missing[0][1]}")
        table[corner] = sections[corner]
    return table


def crossing(starts):
    """Lowest code at which v_start is at or above 0 V with the code below it negative; "below" when no code
    is negative, "above" when none reaches 0 V, "none" when it only falls through 0 V."""
    codes = sorted(starts)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise MapError("the codes of a crossing must run without a gap")
    for code in codes:
        if not math.isfinite(starts[code]):
            raise MapError(f"v_start at code {code} is not finite")
    for lower, upper in zip(codes, codes[1:]):
        if starts[lower] < 0 <= starts[upper]:
            return upper
    if all(starts[code] >= 0 for code in codes):
        return "below"
    if all(starts[code] < 0 for code in codes):
        return "above"
    return "none"


def crossing_point(starts, code):
    """Where v_start reaches 0 V between `code` - 1 and `code`, by linear interpolation; None for a crossing outside the bank."""
    if not isinstance(code, int):
        return None
    below, above = starts[code - 1], starts[code]
    return code - 1 + -below / (above - below)


def crossing_error(first, second):
    """Codes between two crossings, 0 when both lie outside the bank on the same side, None when they cannot be compared."""
    if isinstance(first, int) and isinstance(second, int):
        return abs(first - second)
    if first == second:
        return 0
    return None


def worst(errors):
    """(error, key) of the largest magnitude, the first on a tie."""
    if not errors:
        raise MapError("nothing to compare")
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key


def read_figures(text, corner):
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    model_table = {}
    for trim in TRIMS:
        for code in CODES:
            values = {}
            for name in ("pout", "v_start", "v_on"):
                figure = f"{name}_model_t{trim}_c{code}_{'dbm' if name == 'pout' else 'mv'}"
                if figure not in figures or not math.isfinite(figures[figure]):
                    raise MapError(f"{corner}: the model run printed no finite {figure}")
                values[name] = figures[figure]
            model_table[trim, code] = values
    return model_table, figures


def corner_lines(corner, model_table, map_table, figures):
    lines = [f"## {corner}", ""]
    summary = ["| trim | worst Pout error dB | at code | crossing, model | crossing, map | codes apart | interpolated, model | interpolated, map | Pout dBm, pa run at code 8 | Pout dBm, map at code 8 |",
               "|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for trim in TRIMS:
        errors = {code: model_table[trim, code]["pout"] - map_table[trim, code]["pout"] for code in CODES}
        error, code = worst(errors)
        model_starts = {code: model_table[trim, code]["v_start"] for code in CODES}
        map_starts = {code: map_table[trim, code]["v_start"] for code in CODES}
        model_crossing, map_crossing = crossing(model_starts), crossing(map_starts)
        apart = crossing_error(model_crossing, map_crossing)
        points = [crossing_point(starts, found) for starts, found in ((model_starts, model_crossing), (map_starts, map_crossing))]
        summary.append(f"| {trim} | {error:+.2f} | {code} | {model_crossing} | {map_crossing} | {'-' if apart is None else apart} | "
                       + " | ".join("-" if point is None else f"{point:.1f}" for point in points)
                       + f" | {figures[f'pout_tx_t{trim}_dbm']:.2f} | {map_table[trim, RUN_CODE]['pout']:.2f} |")
        if abs(error) > POUT_LIMIT:
            failures.append(f"Pout {error:+.2f} dB at trim {trim}, code {code}")
        if apart is None or apart > CODE_LIMIT:
            failures.append(f"crossing {model_crossing} against {map_crossing} at trim {trim}")
    lines += summary + [""]
    lines += ["| trim | code | v_start mV, model | v_start mV, map | v_on mV, model | v_on mV, map | Pout dBm, model | Pout dBm, map | Pout error dB |",
              "|---|---|---|---|---|---|---|---|---|"]
    for trim in TRIMS:
        for code in CODES:
            ours, theirs = model_table[trim, code], map_table[trim, code]
            lines.append(f"| {trim} | {code} | {ours['v_start']:.0f} | {theirs['v_start']:.0f} | {ours['v_on']:.0f} | {theirs['v_on']:.0f} | "
                         f"{ours['pout']:.2f} | {theirs['pout']:.2f} | {ours['pout'] - theirs['pout']:+.2f} |")
    lines.append("")
    return lines, failures


def compare(corners, map_text, logs, label, run):
    found = MAP_LABEL.search(map_text)
    if not found:
        raise MapError("the code map does not name the commit it was run on")
    map_table = read_map(map_text, corners)
    lines = [f"Generated by benches/map_model.py from run {run} on {label}: the model against the extracted core's "
             f"transistor runs (forced-code map, code map of commit {found[1]}); do not edit.", "",
             "Every model figure comes from one run of the map_model bench at each corner on the commit above. It takes the",
             "drain node at all 16 codes and the load trim at each trim from AC runs of the extracted switch and bank and of",
             "pa_ltrim, the switch over gate and drain voltage from DC and AC runs of the extracted switch, the trim's buffered",
             "bits from a transient run of pa_ltrim at the model's node voltages, and the gate waveform and on-fraction of one",
             f"pa run (extracted switch, bank and last driver stage) at code {RUN_CODE} for each trim. The map's figures are the",
             f"transistor runs of the extracted core. The model must hold Pout within {POUT_LIMIT} dB of the map at every",
             "code and trim, and its crossing (the lowest code at which v_start is at or above 0 V with the code below",
             "negative) must lie within one code of the map's. Below means that no code is negative. The interpolated",
             "crossing is the linear zero of v_start between the two codes.",
             "The causes of the misses are given in the design note on the model against the forced-code map.", ""]
    failures = []
    for corner in corners:
        model_table, figures = read_figures(logs[corner], corner)
        section, missed = corner_lines(corner, model_table, map_table[corner], figures)
        lines += section
        failures += [f"{corner}: {item}" for item in missed]
    lines += ["## Misses", ""] + ([f"- {item}" for item in failures] or ["None."]) + [""]
    return lines, failures


def main():
    parser = argparse.ArgumentParser(prog="map_model")
    parser.add_argument("output")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--map", default="doc/code_map.md")
    parser.add_argument("--out", default="build/map_model")
    parser.add_argument("--label", required=True, help="the commit or change the model ran on")
    parser.add_argument("--from-logs", action="store_true", help="compare the logs already in --out, without running")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"map_model: no corner {', '.join(unknown)}")

    # every corner at once, each keeping two simulations going
    command = ["signoff", "sim", "benches/map_model.toml", "map_model", "--corner", arguments.corners, "-j", str(len(corners)), "--out", arguments.out]
    if not arguments.from_logs:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"map_model: signoff exit {done.returncode}\n{done.stdout}{done.stderr}")
    logs = {}
    for corner in corners:
        log = Path(arguments.out) / "spec" / "map_model" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"map_model: no log for {corner} in {arguments.out}")
        logs[corner] = log.read_text(errors="replace")

    try:
        lines, failures = compare(corners, Path(arguments.map).read_text(), logs, arguments.label, Path(arguments.out).name)
    except (MapError, OSError) as error:
        sys.exit(f"map_model: {error}")
    Path(arguments.output).write_text("\n".join(lines))
    for failure in failures:
        print(f"miss: {failure}")
    if failures:
        sys.exit(f"map_model: the model misses the map in {len(failures)} places, see {arguments.output}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main()
    else:
        decks.main_or_exit(run_corner)
