"""Inductance and drawn size of the symmetric octagonal spiral.

The inductance is that of "Simple Accurate Expressions for Planar Spiral
Inductances" (Mohan, Hershenson, Boyd and Lee, IEEE Journal of Solid-State
Circuits 34(10), 1999). Lengths are in um, inductance in H.
"""

import math
from dataclasses import dataclass
from numbers import Integral

from ovaltank.inputs import positive

MU0 = 4e-7 * math.pi

# octagon coefficients of the paper's tables
CURRENT_SHEET_COEFFICIENTS = (1.07, 2.29, 0.0, 0.19)
WHEELER_COEFFICIENTS = (2.25, 3.55)

MAX_SPACING_RATIO = 3.0

# perimeter of a regular octagon over its width across flats
OCTAGON_PERIMETER_RATIO = 8.0 * math.tan(math.pi / 8.0)


def _length(name: str, value) -> float:
    return positive(f"spiral {name}", value)


def _turns(value) -> int:
    if value is None:
        raise ValueError("spiral turns is missing")
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"spiral turns must be a whole number, got {value!r}")
    if value < 1:
        raise ValueError(f"spiral turns must be at least 1, got {value!r}")
    return int(value)


def current_sheet_inductance(turns: int, average_diameter: float, fill_ratio: float) -> float:
    """L = mu0 n^2 d_avg c1 / 2 (ln(c2/rho) + c3 rho + c4 rho^2), d_avg in um, L in H.

    From the paper's section on the current-sheet approximation, with the
    octagon row of its coefficient table (c1 1.07, c2 2.29, c3 0, c4 0.19).
    """
    c1, c2, c3, c4 = CURRENT_SHEET_COEFFICIENTS
    rho = fill_ratio
    return (
        MU0 * turns**2 * average_diameter * 1e-6 * c1 / 2.0
        * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)
    )


def wheeler_inductance(turns: int, average_diameter: float, fill_ratio: float) -> float:
    """L = K1 mu0 n^2 d_avg / (1 + K2 rho), d_avg in um, L in H.

    From the paper's section on the modified Wheeler formula, with the
    octagon row of its coefficient table (K1 2.25, K2 3.55).
    """
    k1, k2 = WHEELER_COEFFICIENTS
    return k1 * MU0 * turns**2 * average_diameter * 1e-6 / (1.0 + k2 * fill_ratio)


@dataclass(frozen=True)
class Spiral:
    """Symmetric, centre-tapped octagonal spiral; lengths in um.

    turns is the number of whole turns, width and spacing are the track's,
    and outer_diameter is the outer edge measured across flats. The centre
    tap sits at the middle of the track, and the inductance between the two
    ports is that of the whole spiral.

    The paper states its expressions for a spacing of at most 3 times the
    width, since the current-sheet form ignores the spacing and loses
    accuracy as s/w grows. A spiral outside that range is refused, and so is
    one whose turns leave no inner diameter. No bound is put on the fill
    ratio beyond 0 < rho < 1, because no range for it from the paper was at
    hand; the tests compare the two expressions over the sizes the sizing may
    choose instead, and list where they part by more than 5 %.
    """

    turns: int | None = None
    width: float | None = None
    spacing: float | None = None
    outer_diameter: float | None = None

    def __post_init__(self):
        object.__setattr__(self, "turns", _turns(self.turns))
        for name in ("width", "spacing", "outer_diameter"):
            object.__setattr__(self, name, _length(name.replace("_", " "), getattr(self, name)))

        if self.spacing > MAX_SPACING_RATIO * self.width:
            raise ValueError(
                f"spiral spacing {self.spacing:g} um is more than {MAX_SPACING_RATIO:g} times "
                f"the width {self.width:g} um, outside the range of the inductance expressions"
            )
        if self.inner_diameter <= 0.0:
            raise ValueError(
                f"spiral outer diameter {self.outer_diameter:g} um leaves no inner diameter for "
                f"{self.turns} turns of {self.width:g} um at {self.spacing:g} um spacing "
                f"(inner diameter {self.inner_diameter:g} um)"
            )

    @property
    def inner_diameter(self) -> float:
        return self.outer_diameter - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.spacing

    @property
    def average_diameter(self) -> float:
        return (self.outer_diameter + self.inner_diameter) / 2.0

    @property
    def fill_ratio(self) -> float:
        return (self.outer_diameter - self.inner_diameter) / (self.outer_diameter + self.inner_diameter)

    @property
    def inductance(self) -> float:
        """Differential L in H by the current-sheet expression."""
        return current_sheet_inductance(self.turns, self.average_diameter, self.fill_ratio)

    @property
    def inductance_wheeler(self) -> float:
        """Differential L in H by the modified Wheeler expression, the second calculation."""
        return wheeler_inductance(self.turns, self.average_diameter, self.fill_ratio)

    @property
    def track_length(self) -> float:
        """Centreline length in um of the closed octagonal turns.

        The jogs where the track crosses to the next turn and the leads to the
        ports are not counted; the drawn layout's extraction includes them.
        """
        centrelines = (
            self.outer_diameter - self.width - 2 * turn * (self.width + self.spacing)
            for turn in range(self.turns)
        )
        return OCTAGON_PERIMETER_RATIO * sum(centrelines)

    @property
    def metal_area(self) -> float:
        """Track area in um^2: an octagonal ring's area is its centreline length times its width."""
        return self.track_length * self.width
