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
RON_UM = 790.0          # ohm um, nfet_01v8 switch at its gate drive, tt (0.527 ohm at 1.5 mm)
ROFF = 1e4
DRIVER_MW_PER_MM = 23.0  # driver and gate power at tt, per mm of switch

# switch corners: drain supply, Ron against tt, Coss per mm (pF)
# Ron ratios from DC runs of a 5 um nfet_01v8 finger at 25 mV drain (645, 1014, 633 and 376 ohm um);
# Coss is the charge-equivalent capacitance over 0 to 1.8 V with the gate low (transient ramp of pa_sw)
SWITCH_CORNERS = {
    "tt": (0.500, 1.000, 0.537),
    "ss_hot": (0.475, 1014 / 645, 0.575),
    "ss_cold": (0.475, 633 / 645, 0.566),
    "ff_cold": (0.525, 376 / 645, 0.495),
}
MIM_SCALES = (0.885, 1.0, 1.115)

# bank unit: on, its MIM; off, the MIM in series with its switch's drain (25 fF for a 0.12 pF unit)
BANK_OFF_RATIO = 0.21
# fixed drain capacitance besides switch and bank: sense divider and wire
DRAIN_OTHER = 0.14e-12


@dataclass(frozen=True)
class Point:
    resistance: float      # drain load at f0, tank ESR included
    quality: float         # loaded Q of the L2-C2 tank
    excess: float          # X/R of the tank at f0, trim at its middle
    pi_margin: float       # Pi's Q over the L-match's
    trap: float            # Lt, henry
    width_mm: float
    trap_node: str = "b"
    on_fraction: float = 0.5
    trim_step: float = 0.0     # trim section against the nominal Cm
    trim_switch: float = 0.0   # on resistance of the one-section trim switch, ohm
    trim_off: float = 0.05     # an off section's capacitance against an on one
    trim_bits: int = 2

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
        return design_pi(pi_input, FREQUENCY, q_min * self.pi_margin, Q_INDUCTOR, self.trap if trap else 0.0,
                         trap_node=self.trap_node)

    def trim_sections(self):
        """Fixed part of Cm and one trim section, both at nominal MIM; the middle of the codes gives the design's Cm."""
        cm = self.match().cm
        middle = (2**self.trim_bits - 1) / 2
        section = self.trim_step * cm
        fixed = cm - middle * section * (1 + self.trim_off)
        if self.trim_step and fixed <= 0:
            raise SizingError(f"a trim step of {self.trim_step} leaves no fixed Cm")
        return fixed, section

    def series_cm(self, trim, mim=1.0):
        """Cm with `trim` sections on, as a series capacitance and resistance at f0."""
        if not self.trim_step:
            return self.match().cm * mim, 0.0
        if not 0 <= trim < 2**self.trim_bits:
            raise SizingError(f"trim code {trim} lies outside the {self.trim_bits}-bit range")
        fixed, section = self.trim_sections()
        omega = self.omega
        admittance = 1j * omega * mim * (fixed + (2**self.trim_bits - 1 - trim) * self.trim_off * section)
        if trim:
            # sections of one bit share their switch's width, so t sections are t C behind R/t
            admittance += 1 / (self.trim_switch / trim + 1 / (1j * omega * mim * trim * section))
        impedance = 1 / admittance
        return -1 / (omega * impedance.imag), impedance.real

    def circuit(self, drain_supply=0.5, mim=1.0, on_fraction=None, ron_scale=1.0, shunt=3e-12, trap=True, trim=None):
        match = self.match(trap)
        cm, cm_esr = self.series_cm(self.reset_trim if trim is None else trim, mim)
        match = replace(match, cm=cm, cm_esr=cm_esr, ct=match.ct * mim)
        fraction = self.on_fraction if on_fraction is None else on_fraction
        return Circuit(FREQUENCY, drain_supply, CHOKE, Q_CHOKE, CHOKE_RDC, shunt, self.ron * ron_scale, ROFF, fraction,
                       self.tank_l, self.tank_c * mim, Q_INDUCTOR, match, trap)

    @property
    def reset_trim(self):
        """The trim register starts at its MSB and the trim is its inverse, so reset sits just below the middle."""
        return 2**self.trim_bits - 1 - 2 ** (self.trim_bits - 1)

    def driver_mw(self):
        return DRIVER_MW_PER_MM * self.width_mm


@dataclass(frozen=True)
class Bank:
    fixed: float      # fixed C1 MIM at nominal
    unit: float       # one unit MIM at nominal
    bits: int = 4

    def shunt(self, code, corner, width_mm, mim=1.0):
        """Total drain capacitance at `code`: switch, fixed MIM, bank units on and off, sense and wire."""
        if not 0 <= code < 2**self.bits:
            raise SizingError(f"code {code} lies outside the {self.bits}-bit bank")
        coss = SWITCH_CORNERS[corner][2] * 1e-12 * width_mm
        units_off = 2**self.bits - 1 - code
        return coss + DRAIN_OTHER + mim * (self.fixed + code * self.unit) + units_off * BANK_OFF_RATIO * self.unit

    def fixed_for(self, shunt, code, corner, width_mm):
        """Fixed MIM that puts `shunt` at `code` at nominal MIM."""
        return shunt - self.shunt(code, corner, width_mm) + self.fixed
