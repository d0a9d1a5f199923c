"""gap bench: calibrate from power-up, then force the codes two either side and compare drain efficiency."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa_design import measure  # noqa: E402

STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")
LOGIC = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


def inline(text, root):
    """The project's own includes written out, so that the logic's path can be linked as signoff does."""
    return INCLUDE.sub(lambda match: inline((root / match[1]).read_text(), root), text)


def write_deck(template, folder, name, parameters):
    root = Path.cwd()
    body = inline((root / "benches" / f"{template}.sp").read_text().split("\n", 1)[1], root)
    for index, path in enumerate(dict.fromkeys(LOGIC.findall(body))):
        # ngspice lowers the case of a path in sim_args, so the compiled logic is linked beside the deck
        if not (root / path).is_file():
            raise RuntimeError(f"{path} is missing: run make rtl")
        link = folder / f"logic{index}"
        link.unlink(missing_ok=True)
        link.symlink_to(root / path)
        body = body.replace(f'sim_args=["$ROOT/{path}"]', f'sim_args=["./{link.name}"]')
    if "$ROOT" in body:
        raise RuntimeError(f"benches/{template}.sp names $ROOT where it cannot be resolved")
    body = body.replace(f"wrdata {template}.dat", f"wrdata {name}.dat")
    body = re.sub(r"(?m)^\.end\s*$", "", body).rstrip()
    lines = [f"{name}: {template} deck of the gap bench",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{os.path.expandvars(STANDARD_CELLS)}"',
             body,
             *(f".param {key}={value}" for key, value in parameters.items()),
             ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"ngspice failed on {path.name}; see {log}")
    return path.parent / f"{path.stem}.dat"


def efficiency(data, drain_supply):
    time, columns = measure.read_columns(data, ["out", "idrain", "isupply"])
    return measure.stage_figures(time, columns["out"], columns["idrain"], 2.44e9, 20, drain_supply)["de_pct"]


def best_gap(efficiencies, code):
    """Best drain efficiency among the neighbours, less the calibrated code's (0 when it is the best)."""
    if code not in efficiencies:
        raise ValueError(f"no efficiency for the calibrated code {code}")
    return max(efficiencies.values()) - efficiencies[code]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drain_supply, supply = float(os.environ["SIGNOFF_VDRAIN"]), float(os.environ["SIGNOFF_VDD"])

    calibration = simulate(write_deck("cal", folder, "cal", {}))
    time, columns = measure.read_columns(calibration, ["out", "idrain", "isupply", "b0", "b1", "b2", "b3"])
    code = measure.code_of([columns[f"b{bit}"][-1] for bit in range(4)], supply)

    codes = [value for value in range(code - 2, code + 3) if 0 <= value <= 15]
    decks = {value: write_deck("pa", folder, f"pa_code{value}", {"code": value}) for value in codes}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        data = dict(zip(codes, pool.map(simulate, decks.values())))
    efficiencies = {value: efficiency(path, drain_supply) for value, path in data.items()}

    for value in codes:
        print(f"de_code{value}_pct = {efficiencies[value]:.4g}")
    print(f"code = {code}")
    print(f"de_gap_pts = {best_gap(efficiencies, code):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
