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

# The two expressions' ratio depends on the fill ratio alone, and they part
# by more than 5 % below 0.0589 and above 0.642.
MIN_FILL_RATIO = 0.06
MAX_FILL_RATIO = 0.64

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

    The spacing is bounded to 3 times the width, because the current-sheet
    form treats the turns as a uniform sheet of current and so loses
    accuracy as s/w grows. The limit
    of 3 is the project's own, kept from the first version of this module;
    the paper is not on this machine to confirm a range of its own.

    The fill ratio is bounded to MIN_FILL_RATIO to MAX_FILL_RATIO. This too
    is the project's own bound, not one read from the paper: it lies where
    the paper's current-sheet and modified Wheeler expressions part by 5 %.
    Their ratio depends on the fill ratio alone, and the sweep over the sizes
    the sizing may choose in tests/test_spiral.py lists every point where
    they part by more, each of which is refused. At a fill ratio of 0.026
    (one turn, w 5 um, s 2 um, d_out 200 um) the current-sheet expression
    reads 588.9 pH against 505.3 pH from the modified Wheeler expression.
    A spiral whose turns leave no inner diameter is refused as well.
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
        if not MIN_FILL_RATIO <= self.fill_ratio <= MAX_FILL_RATIO:
            raise ValueError(
                f"spiral fill ratio {self.fill_ratio:.4g} of {self.turns} turns of {self.width:g} um at "
                f"{self.spacing:g} um spacing and {self.outer_diameter:g} um outer diameter is outside "
                f"{MIN_FILL_RATIO:g} to {MAX_FILL_RATIO:g}, where the current-sheet and modified Wheeler "
                f"expressions agree within 5 %"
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
