import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa_design import decks, measure  # noqa: E402


def efficiency(data, drain_supply):
    time, columns = measure.read_columns(data, ["out", "idrain", "isupply", "gate"])
    return measure.stage_figures(time, columns["out"], columns["idrain"], 2.44e9, 20, drain_supply)["de_pct"]


def best_gap(efficiencies, code):
    """Best drain efficiency among the neighbours, less the calibrated code's (0 when it is the best)."""
    if code not in efficiencies:
        raise ValueError(f"no efficiency for the calibrated code {code}")
    return max(efficiencies.values()) - efficiencies[code]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drain_supply, supply = float(os.environ["SIGNOFF_VDRAIN"]), float(os.environ["SIGNOFF_VDD"])

    # the cal bench's run at this corner (one run serves both benches), then the pa deck at the calibrated trim and
    # the codes either side, as the model bench writes it, so that a word both benches need is run once
    _, calibration = decks.calibration(folder, "gap")
    time, columns = measure.read_columns(calibration, ["out", "idrain", "isupply", "b0", "b1", "b2", "b3", "t0", "t1"])
    code = measure.code_of([columns[f"b{bit}"][-1] for bit in range(4)], supply)
    trim = measure.code_of([columns["t0"][-1], columns["t1"][-1]], supply)

    codes = [value for value in range(code - 2, code + 3) if 0 <= value <= 15]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        data = dict(zip(codes, pool.map(lambda value: decks.run_word(folder, trim, value, "gap")[1], codes)))
    efficiencies = {value: efficiency(path, drain_supply) for value, path in data.items()}

    for value in codes:
        print(f"de_code{value}_pct = {efficiencies[value]:.4g}")
    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"de_gap_pts = {best_gap(efficiencies, code):.4g}")


if __name__ == "__main__":
    decks.main_or_exit(main)
