"""Equivalent-Q model of the LC tank.

The equations are (1) to (3) of "A 17.6-to-24.3 GHz -193.3-dB FoM_T LC-VCO for
60-GHz Wireless Applications", section 3. Every quantity is differential, seen
between the two tank nodes, and in SI units: H, F, ohm and Hz, with
temperatures in deg C. A feed resistance is the series resistance of the whole
feed loop, both lines together. A capacitor C from each tank node to ground
counts as C/2.
"""

import math
from collections.abc import Mapping
from dataclasses import dataclass, field

from ovaltank.inputs import not_negative, positive
from ovaltank.kit import (
    CAP_CORNER_SOURCE,
    CORNER_FACTORS,
    METAL_TEMPERATURE_COEFFICIENTS,
    REFERENCE_TEMPERATURE,
    RES_CORNER_SOURCE,
    TEMPERATURE_COEFFICIENT_SOURCE,
    CornerFactors,
    measured_temperature,
)

def _corner(kind: str, name) -> CornerFactors:
    if name is None:
        raise ValueError(f"{kind} is missing")
    if not isinstance(name, str) or name not in CORNER_FACTORS:
        raise ValueError(f"{kind} {name!r} is not one of {', '.join(CORNER_FACTORS)}")
    return CORNER_FACTORS[name]


def _feed(name: str, feed) -> dict[str, float]:
    if feed is None:
        raise ValueError(f"{name} is missing (give {{}} for a part at the pair)")
    if not isinstance(feed, Mapping):
        raise ValueError(f"{name} must map layer names to ohm, got {feed!r}")
    checked = {}
    for layer, resistance in feed.items():
        if layer not in METAL_TEMPERATURE_COEFFICIENTS:
            raise ValueError(f"{name} layer {layer!r} is not a layer of the kit")
        checked[layer] = positive(f"{name} {layer}", resistance)
    return checked


def feed_resistance(
    feed: Mapping[str, float], temperature: float = REFERENCE_TEMPERATURE, factor: float = 1.0
) -> float:
    """Differential feed resistance in ohm at temperature (deg C).

    feed maps kit layer names to their share of the resistance at 27 C. Each
    share is scaled by the corner factor and by
    1 + tc1 (T - 27) + tc2 (T - 27)^2 with the layer's coefficients.
    """
    feed = _feed("feed", feed)
    temperature = measured_temperature(temperature)
    factor = positive("factor", factor)
    delta = temperature - REFERENCE_TEMPERATURE
    total = 0.0
    for layer, resistance in feed.items():
        tc1, tc2 = METAL_TEMPERATURE_COEFFICIENTS[layer]
        total += resistance * factor * (1.0 + tc1 * delta + tc2 * delta * delta)
    return total


def inductor_equivalent_q(
    frequency: float, inductance: float, q: float, feed_resistance: float
) -> float:
    """Equation (1): Q_eqL = wL / (wL/Q_L + R_pL)."""
    frequency = positive("frequency", frequency)
    inductance = positive("inductance", inductance)
    q = positive("inductor q", q)
    feed_resistance = not_negative("inductor feed resistance", feed_resistance)
    reactance = 2.0 * math.pi * frequency * inductance
    return reactance / (reactance / q + feed_resistance)


def capacitor_equivalent_q(
    frequency: float, capacitance: float, q: float, feed_resistance: float
) -> float:
    """Equation (2): Q_eqC,k = 1 / (w C_k (1/(w C_k Q_C,k) + R_pC,k))."""
    frequency = positive("frequency", frequency)
    capacitance = positive("capacitance", capacitance)
    q = positive("capacitor q", q)
    feed_resistance = not_negative("capacitor feed resistance", feed_resistance)
    susceptance = 2.0 * math.pi * frequency * capacitance
    return 1.0 / (susceptance * (1.0 / (susceptance * q) + feed_resistance))


def _pairs(capacitances, qs) -> list[tuple[float, float]]:
    capacitances = list(capacitances)
    qs = list(qs)
    if not capacitances:
        raise ValueError("capacitances are missing")
    if len(capacitances) != len(qs):
        raise ValueError(f"{len(capacitances)} capacitances against {len(qs)} q values")
    return [
        (positive(f"capacitance {index}", c), positive(f"capacitor q {index}", q))
        for index, (c, q) in enumerate(zip(capacitances, qs))
    ]


def capacitor_bank_q(capacitances, qs) -> float:
    """Q of parallel capacitors: 1/Q = sum of (C_k/C)/Q_k with C the total."""
    pairs = _pairs(capacitances, qs)
    total = sum(c for c, _ in pairs)
    return 1.0 / sum((c / total) / q for c, q in pairs)


def capacitor_bank_q_printed(qs) -> float:
    """Q of parallel capacitors as equation (3) is printed: 1/Q = sum of 1/Q_k."""
    qs = list(qs)
    if not qs:
        raise ValueError("capacitor q values are missing")
    return 1.0 / sum(1.0 / positive(f"capacitor q {index}", q) for index, q in enumerate(qs))


def tank_q(q_inductor: float, capacitances, qs) -> float:
    """Tank Q of the prediction: 1/Q = 1/Q_eqL + sum of (C_k/C)/Q_eqC,k."""
    q_inductor = positive("inductor q", q_inductor)
    return 1.0 / (1.0 / q_inductor + 1.0 / capacitor_bank_q(capacitances, qs))


def tank_q_printed(q_inductor: float, qs) -> float:
    """Equation (3) as printed: 1/Q = 1/Q_eqL + sum of 1/Q_eqC,k, unweighted."""
    q_inductor = positive("inductor q", q_inductor)
    return 1.0 / (1.0 / q_inductor + 1.0 / capacitor_bank_q_printed(qs))


def resonance(inductance: float, capacitances) -> float:
    """f0 = 1 / (2 pi sqrt(L C)) in Hz, with C the sum of the C_k."""
    inductance = positive("inductance", inductance)
    capacitances = list(capacitances)
    if not capacitances:
        raise ValueError("capacitances are missing")
    total = sum(positive(f"capacitance {index}", c) for index, c in enumerate(capacitances))
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * total))


@dataclass(frozen=True)
class Inductor:
    """The tank inductor: L in H, and Q_L or its series resistance in ohm.

    feed maps kit layers to the resistance R_pL (ohm at 27 C) between the
    inductor ports and the pair.
    """

    inductance: float | None = None
    q: float | None = None
    series_resistance: float | None = None
    feed: Mapping[str, float] | None = None

    def __post_init__(self):
        object.__setattr__(self, "inductance", positive("inductor inductance", self.inductance))
        q, series = _q_or_resistance("inductor", self.q, self.series_resistance, "series_resistance")
        object.__setattr__(self, "q", q)
        object.__setattr__(self, "series_resistance", series)
        object.__setattr__(self, "feed", _feed("inductor feed", self.feed))

    def q_at(self, frequency: float) -> float:
        if self.q is not None:
            return self.q
        return 2.0 * math.pi * frequency * self.inductance / self.series_resistance


def spiral_inductor(
    spiral, extraction, frequency: float, temperature: float = REFERENCE_TEMPERATURE, *, feed
) -> Inductor:
    """The tank inductor of a drawn spiral: L from the spiral, Q_L = wL/R from its extraction.

    spiral gives inductance in H, as ovaltank.spiral.Spiral does. extraction
    gives resistance_at(frequency, temperature) in ohm, as
    ovaltank.resistance.Extraction does. Q_L holds at that frequency and
    temperature only, so the tank is evaluated there.
    """
    frequency = positive("frequency", frequency)
    temperature = measured_temperature(temperature)
    inductance = getattr(spiral, "inductance", None)
    if inductance is None:
        raise ValueError(f"spiral must give an inductance, got {spiral!r}")
    if not callable(getattr(extraction, "resistance_at", None)):
        raise ValueError(f"extraction must give resistance_at(frequency, temperature), got {extraction!r}")
    resistance = positive("spiral resistance", extraction.resistance_at(frequency, temperature))
    inductance = positive("spiral inductance", inductance)
    q = 2.0 * math.pi * frequency * inductance / resistance
    return Inductor(inductance=inductance, q=q, feed=feed)


@dataclass(frozen=True)
class CapacitorGroup:
    """One capacitor group k: C_k in F, and Q_C,k or the switch resistance in ohm.

    feed maps kit layers to the resistance R_pC,k (ohm at 27 C) between the
    group and the pair; an empty mapping places the group at the pair. mim
    marks a group whose capacitance follows the corner's MIM factor.
    """

    name: str | None = None
    capacitance: float | None = None
    q: float | None = None
    switch_resistance: float | None = None
    feed: Mapping[str, float] | None = None
    mim: bool = False

    def __post_init__(self):
        if self.name is None:
            raise ValueError("group name is missing")
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"group name must be a non-empty string, got {self.name!r}")
        label = f"group {self.name!r}"
        object.__setattr__(self, "capacitance", positive(f"{label} capacitance", self.capacitance))
        q, switch = _q_or_resistance(label, self.q, self.switch_resistance, "switch_resistance")
        object.__setattr__(self, "q", q)
        object.__setattr__(self, "switch_resistance", switch)
        object.__setattr__(self, "feed", _feed(f"{label} feed", self.feed))
        if not isinstance(self.mim, bool):
            raise ValueError(f"{label} mim must be True or False, got {self.mim!r}")

    def capacitance_at(self, factors: CornerFactors) -> float:
        return self.capacitance * (factors.mim if self.mim else 1.0)

    def q_at(self, frequency: float, capacitance: float) -> float:
        if self.q is not None:
            return self.q
        return 1.0 / (2.0 * math.pi * frequency * capacitance * self.switch_resistance)


def _q_or_resistance(label: str, q, resistance, resistance_name: str):
    if q is None and resistance is None:
        raise ValueError(f"{label} q is missing (give q or {resistance_name})")
    if q is not None and resistance is not None:
        raise ValueError(f"{label} takes q or {resistance_name}, not both")
    if q is not None:
        return positive(f"{label} q", q), None
    return None, positive(f"{label} {resistance_name}", resistance)


@dataclass(frozen=True)
class TankResult:
    """The tank at one corner, temperature and frequency; SI units, differential."""

    frequency: float
    resonance: float
    inductance: float
    capacitance: float
    capacitances: dict[str, float]
    inductor_feed_resistance: float
    feed_resistances: dict[str, float]
    q_inductor: float
    q_groups: dict[str, float]
    q_tank: float
    q_tank_printed: float


@dataclass(frozen=True)
class Tank:
    inductor: Inductor | None = None
    groups: tuple[CapacitorGroup, ...] = field(default_factory=tuple)

    def __post_init__(self):
        if self.inductor is None:
            raise ValueError("tank inductor is missing")
        if not isinstance(self.inductor, Inductor):
            raise ValueError(f"tank inductor must be an Inductor, got {self.inductor!r}")
        groups = tuple(self.groups)
        if not groups:
            raise ValueError("tank capacitor groups are missing")
        names = set()
        for group in groups:
            if not isinstance(group, CapacitorGroup):
                raise ValueError(f"tank group must be a CapacitorGroup, got {group!r}")
            if group.name in names:
                raise ValueError(f"group {group.name!r} appears twice")
            names.add(group.name)
        object.__setattr__(self, "groups", groups)

    def evaluate(
        self,
        frequency: float | None = None,
        cap_corner: str = "typ",
        res_corner: str = "typ",
        temperature: float = REFERENCE_TEMPERATURE,
    ) -> TankResult:
        """Equivalent Q values and resonance; frequency defaults to the resonance."""
        cap_factors = _corner("cap_corner", cap_corner)
        res_factors = _corner("res_corner", res_corner)
        temperature = measured_temperature(temperature)

        # corner capacitance and resonance
        capacitances = {g.name: g.capacitance_at(cap_factors) for g in self.groups}
        f0 = resonance(self.inductor.inductance, capacitances.values())
        frequency = f0 if frequency is None else positive("frequency", frequency)

        # feed resistances at temperature
        inductor_feed = feed_resistance(self.inductor.feed, temperature, res_factors.feed)
        feeds = {
            g.name: feed_resistance(g.feed, temperature, res_factors.feed) for g in self.groups
        }

        # equations (1) and (2)
        q_inductor = inductor_equivalent_q(
            frequency, self.inductor.inductance, self.inductor.q_at(frequency), inductor_feed
        )
        q_groups = {
            g.name: capacitor_equivalent_q(
                frequency,
                capacitances[g.name],
                g.q_at(frequency, capacitances[g.name]),
                feeds[g.name],
            )
            for g in self.groups
        }

        return TankResult(
            frequency=frequency,
            resonance=f0,
            inductance=self.inductor.inductance,
            capacitance=sum(capacitances.values()),
            capacitances=capacitances,
            inductor_feed_resistance=inductor_feed,
            feed_resistances=feeds,
            q_inductor=q_inductor,
            q_groups=q_groups,
            q_tank=tank_q(q_inductor, capacitances.values(), q_groups.values()),
            q_tank_printed=tank_q_printed(q_inductor, q_groups.values()),
        )
