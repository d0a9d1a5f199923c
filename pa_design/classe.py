import math
from dataclasses import dataclass


class SizingError(ValueError):
    pass


def _omega(frequency):
    if not frequency > 0:
        raise SizingError(f"frequency must be positive, got {frequency!r}")
    return 2 * math.pi * frequency


def _check(supply, power, quality):
    if not supply > 0:
        raise SizingError(f"supply must be positive, got {supply!r}")
    if not power > 0:
        raise SizingError(f"output power must be positive, got {power!r}")
    if not quality > 0:
        raise SizingError(f"loaded Q must be positive, got {quality!r}")


def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


@dataclass(frozen=True)
class Stage:
    load: float
    shunt: float
    series_c: float
    series_l: float
    choke_min: float


def published(supply, power, quality, frequency):
    """Infinite-QL forms with Raab's C2, as used by the published 2.4 GHz example."""
    _check(supply, power, quality)
    omega = _omega(frequency)
    # raab's C2 diverges at QL 2.08
    if quality <= 2.08:
        raise SizingError(f"Raab's C2 needs QL above 2.08, got {quality}")
    load = 0.5768 * supply**2 / power
    shunt = 0.1836 / (omega * load)
    series_l = quality * load / omega
    series_c = (1 + 1.42 / (quality - 2.08)) / (omega * load * quality)
    return Stage(load, shunt, series_c, series_l, choke_minimum(load, frequency))


def choke_minimum(load, frequency):
    """Choke for a DC-feed current ripple near 10 % of its mean: X_L1 >= 2 (pi^2/4 + 1) R w / (2 pi f)."""
    return 2 * (math.pi**2 / 4 + 1) * load / frequency


def sokal(supply, power, quality, frequency, choke):
    """Sokal's curve fits at 50 % duty, with the finite-choke terms; valid for QL above 1.7879."""
    _check(supply, power, quality)
    omega = _omega(frequency)
    if quality <= 1.7879:
        raise SizingError(f"the finite-QL fits need QL above 1.7879, got {quality}")
    if not choke > 0:
        raise SizingError(f"choke inductance must be positive, got {choke!r}")
    load = 0.576801 * supply**2 / power * (1.0000086 - 0.414395 / quality - 0.577501 / quality**2 + 0.205967 / quality**3)
    shunt = (0.99866 + 0.91424 / quality - 1.03175 / quality**2) / (34.2219 * frequency * load) + 0.6 / (omega**2 * choke)
    series_c = 1 / (omega * load * (quality - 0.104823)) * (1.00121 + 1.01468 / (quality - 1.7879)) - 0.2 / (omega**2 * choke)
    series_l = quality * load / omega
    return Stage(load, shunt, series_c, series_l, choke_minimum(load, frequency))


def excess_reactance(stage, frequency):
    omega = _omega(frequency)
    return omega * stage.series_l - 1 / (omega * stage.series_c)
