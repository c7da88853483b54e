"""Figures of merit of an oscillator.

The definitions are those printed under Table I of "A 17.6-to-24.3 GHz
-193.3-dB FoM_T LC-VCO for 60-GHz Wireless Applications":

    FOM   = PN - 20 log(f0/df) + 10 log(P_DC/1 mW)
    FOM_T = FOM - 20 log(FTR/10)

with PN in dBc/Hz at offset df from the carrier f0, and FTR the frequency
tuning range in percent. Frequencies are in Hz, power in W, results in dBc/Hz.
"""

import math

from ovaltank.inputs import number, positive


def fom(phase_noise: float, carrier: float, offset: float, power: float) -> float:
    """FOM in dBc/Hz from phase noise (dBc/Hz) at offset (Hz), carrier (Hz) and power (W)."""
    phase_noise = number("phase_noise", phase_noise)
    if phase_noise >= 0.0:
        raise ValueError(f"phase_noise must be below 0 dBc/Hz, got {phase_noise!r}")
    carrier = positive("carrier", carrier)
    offset = positive("offset", offset)
    if offset >= carrier:
        raise ValueError(f"offset {offset!r} Hz must be below the carrier {carrier!r} Hz")
    power = positive("power", power)
    return phase_noise - 20.0 * math.log10(carrier / offset) + 10.0 * math.log10(power / 1e-3)


def fom_t(
    phase_noise: float, carrier: float, offset: float, power: float, tuning_range: float
) -> float:
    """FOM_T in dBc/Hz; tuning_range is FTR in percent."""
    tuning_range = positive("tuning_range", tuning_range)
    if tuning_range > 200.0:
        raise ValueError(f"tuning_range must be at most 200 %, got {tuning_range!r}")
    return fom(phase_noise, carrier, offset, power) - 20.0 * math.log10(tuning_range / 10.0)


def tuning_range_percent(low: float, high: float) -> float:
    """FTR in percent of the centre frequency, 200 (high - low) / (high + low).

    The paper prints no formula for FTR. This is the one that gives its own
    17.6 to 24.3 GHz as 32 %, as section 4 states, where the range over the
    lowest or the highest frequency would give 38 % or 28 %.
    """
    low = positive("low", low)
    high = positive("high", high)
    if high <= low:
        raise ValueError(f"high {high!r} Hz must be above low {low!r} Hz")
    return 200.0 * (high - low) / (high + low)
