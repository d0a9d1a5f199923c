import argparse
import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """ngspice wrdata file: time and value pairs, one pair for each vector in `names`."""
    try:
        rows = []
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns, expected {2 * len(names)} for {', '.join(names)}")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise through the file")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _window(time, values, frequency, periods, end):
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return grid, np.interp(grid, time, values)


def harmonic(time, values, frequency, order, periods, end=None):
    """Complex amplitude of the `order`-th harmonic over whole periods ending at `end`."""
    grid, samples = _window(time, values, frequency, periods, end)
    phase = np.exp(-2j * math.pi * order * frequency * grid)
    return 2 * np.trapezoid(samples * phase, grid) / (grid[-1] - grid[0])


def mean(time, values, frequency, periods, end=None):
    grid, samples = _window(time, values, frequency, periods, end)
    return np.trapezoid(samples, grid) / (grid[-1] - grid[0])


def stage_figures(time, output, drain_current, frequency, periods, drain_supply, load=50.0):
    """Pout, H2 and drain efficiency from the load voltage and the current drawn from the drain supply."""
    fundamental = harmonic(time, output, frequency, 1, periods)
    second = harmonic(time, output, frequency, 2, periods)
    pout = abs(fundamental) ** 2 / (2 * load)
    if pout <= 0:
        raise MeasureError("no fundamental at the load")
    pdc = drain_supply * mean(time, drain_current, frequency, periods)
    if pdc <= 0:
        raise MeasureError(f"the drain supply delivers no power ({pdc:.3g} W): check the sign of its current")
    return {
        "pout_dbm": 10 * math.log10(pout / 1e-3),
        "de_pct": 100 * pout / pdc,
        "h2_dbc": 20 * math.log10(max(abs(second), 1e-30) / abs(fundamental)),
        "pdc_mw": 1e3 * pdc,
    }


def code_of(levels, supply):
    """4-bit code from the bank's bit voltages, LSB first; a level near mid-rail is an error."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - supply / 2) < 0.2 * supply:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, neither low nor high")
        code |= (level > supply / 2) << bit
    return code


def main(argv):
    """post step of a bench: the wrdata file holds v(out), i(vd), i(vdd), with --bits also B0..B3, then with --trim T0 T1."""
    parser = argparse.ArgumentParser(prog="measure")
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, default=2.44e9)
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--drain-supply", type=float, required=True)
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--bits", action="store_true")
    parser.add_argument("--trim", action="store_true")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit:
        return 2
    names = ["out", "idrain", "isupply"] + (["b0", "b1", "b2", "b3"] if arguments.bits else [])
    names += ["t0", "t1"] if arguments.trim else []
    try:
        time, columns = read_columns(arguments.file, names)
        figures = stage_figures(time, columns["out"], columns["idrain"], arguments.frequency, arguments.periods, arguments.drain_supply)
        figures["pdrv_mw"] = 1e3 * arguments.supply * mean(time, columns["isupply"], arguments.frequency, arguments.periods)
        figures["ptot_mw"] = figures["pdc_mw"] + figures["pdrv_mw"]
        if arguments.bits:
            code = code_of([columns[f"b{bit}"][-1] for bit in range(4)], arguments.supply)
            figures["code"], figures["code_margin"] = code, min(code, 15 - code)
        if arguments.trim:
            figures["trim"] = code_of([columns["t0"][-1], columns["t1"][-1]], arguments.supply)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
