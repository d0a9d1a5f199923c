"""The stage's design point: load, tank, Pi, trap and switch, built into a network for any corner."""

import math
from dataclasses import dataclass, replace

from .classe import SizingError
from .match import design_pi
from .network import Circuit

FREQUENCY = 2.44e9
Q_INDUCTOR = 12.0
Q_CHOKE = 40.0
CHOKE = 20e-9
CHOKE_RDC = 0.2
RON_UM = 790.0          # ohm um, nfet_01v8 at VGS 1.8 V, tt (0.525 ohm at 1.5 mm)
ROFF = 1e4
DRIVER_MW_PER_MM = 23.0  # driver and gate power at tt, per mm of switch


@dataclass(frozen=True)
class Point:
    resistance: float      # drain load at f0, tank ESR included
    quality: float         # loaded Q of the L2-C2 tank
    excess: float          # X/R of the tank at f0
    pi_margin: float       # Pi's Q over the L-match's
    trap: float            # Lt, henry
    width_mm: float

    @property
    def omega(self):
        return 2 * math.pi * FREQUENCY

    @property
    def tank_l(self):
        return self.quality * self.resistance / self.omega

    @property
    def tank_c(self):
        reactance = self.omega * self.tank_l - self.excess * self.resistance
        if reactance <= 0:
            raise SizingError(f"X/R {self.excess} is not below QL {self.quality}, so C2 has no positive value")
        return 1 / (self.omega * reactance)

    @property
    def ron(self):
        return RON_UM / (self.width_mm * 1000)

    def match(self, trap=True):
        pi_input = self.resistance - self.omega * self.tank_l / Q_INDUCTOR
        if pi_input <= 0:
            raise SizingError("the tank's ESR alone exceeds the drain load")
        q_min = math.sqrt(50 / pi_input - 1)
        return design_pi(pi_input, FREQUENCY, q_min * self.pi_margin, Q_INDUCTOR, self.trap if trap else 0.0)

    def circuit(self, drain_supply=0.5, mim=1.0, on_fraction=0.5, ron_scale=1.0, shunt=3e-12, trap=True):
        match = self.match(trap)
        match = replace(match, cm=match.cm * mim, ct=match.ct * mim)
        return Circuit(FREQUENCY, drain_supply, CHOKE, Q_CHOKE, CHOKE_RDC, shunt, self.ron * ron_scale, ROFF, on_fraction,
                       self.tank_l, self.tank_c * mim, Q_INDUCTOR, match, trap)

    def driver_mw(self):
        return DRIVER_MW_PER_MM * self.width_mm
