"""Largest filter capacitor on a divider tap that the mux's kick-back still lets settle before READY."""

import argparse
import math
import sys
from dataclasses import dataclass

CLOCK_PERIOD = 50e-9
SWITCH_COUNT = 5          # cycles from the registering edge to READY
WAKE_CONNECT = 6          # cycle at which SEL rises on a wake
WAKE_COUNT = 14           # cycle at which READY rises on a wake
SOURCE_RESISTANCE = 10e3
TOLERANCE = 1e-3


@dataclass
class Limit:
    event: str
    charge: float           # C, kick-back of one event
    time: float             # s, from the charge leaving the tap to READY
    largest: float          # F, largest filter capacitor that still settles, inf if any does
    above: float            # F, from here on the charge alone is too small to matter


def tap_error(charge: float, capacitance: float, time: float, resistance: float = SOURCE_RESISTANCE) -> float:
    """Tap error at `time` after `charge` left a node of `capacitance` fed through `resistance`."""
    total = float(capacitance)
    if not total > 0:
        raise ValueError("the tap capacitance must be positive")
    return abs(charge) / total * math.exp(-time / (resistance * total))


def _check(charge, time, resistance, tolerance, mux_capacitance):
    for name, value in (("charge", charge), ("time", time), ("resistance", resistance),
                        ("tolerance", tolerance), ("mux capacitance", mux_capacitance)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} is missing or not finite")
    if charge == 0:
        raise ValueError("a kick-back of exactly zero is no measurement")
    if time <= 0 or resistance <= 0 or tolerance <= 0 or mux_capacitance < 0:
        raise ValueError("time, resistance and tolerance must be positive, and the mux capacitance not negative")


def largest_capacitor(charge: float, time: float, resistance: float = SOURCE_RESISTANCE,
                      tolerance: float = TOLERANCE, mux_capacitance: float = 0.0, event: str = "") -> Limit:
    """Largest filter capacitor Cf for which the tap is back within tolerance after time.

    The charge leaves Cf in parallel with the mux's own capacitance at once, and the tap recovers
    through the source resistance. The error Q / C exp(-t / RC) rises with C up to C = t / R and
    falls after it, so small capacitors settle, a band fails, and past Q / tolerance the charge
    is too small to matter. The figures are the top of the small range and the bottom of the large one.
    """
    _check(charge, time, resistance, tolerance, mux_capacitance)
    peak = time / resistance
    if tap_error(charge, peak, time, resistance) <= tolerance:
        return Limit(event, charge, time, math.inf, 0.0)

    def crossing(settled, failing):
        for _ in range(200):
            middle = math.sqrt(settled * failing)
            if tap_error(charge, middle, time, resistance) > tolerance:
                failing = middle
            else:
                settled = middle
        return settled

    small = crossing(peak * 1e-6, peak)
    large = crossing(max(abs(charge) / tolerance, peak), peak)
    return Limit(event, charge, time, max(small - mux_capacitance, 0.0), max(large - mux_capacitance, 0.0))


def tap_limits(switch_charge: float, wake_charge: float, resistance: float = SOURCE_RESISTANCE,
               tolerance: float = TOLERANCE, delay: float = 10e-9, step: float = 1.2) -> list[Limit]:
    """Limits for the channel switch and the wake; the mux capacitance is the switch charge over its step."""
    if not step > 0:
        raise ValueError("the step must be positive")
    mux_capacitance = abs(switch_charge) / step
    switch_time = SWITCH_COUNT * CLOCK_PERIOD - delay
    wake_time = (WAKE_COUNT - WAKE_CONNECT) * CLOCK_PERIOD - delay
    return [largest_capacitor(switch_charge, switch_time, resistance, tolerance, mux_capacitance, "switch"),
            largest_capacitor(wake_charge, wake_time, resistance, tolerance, mux_capacitance, "wake")]


def worst(limits: list[Limit]) -> Limit:
    """The limit with the smallest largest capacitor."""
    if not limits:
        raise ValueError("no limit to compare")
    return min(limits, key=lambda limit: limit.largest)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switch-fc", type=float, required=True, help="kick-back of a full-range switch, fC")
    parser.add_argument("--wake-fc", type=float, required=True, help="kick-back of a wake, fC")
    parser.add_argument("--delay-ns", type=float, default=10.0, help="from the clock edge to the gates, ns")
    arguments = parser.parse_args(argv)
    try:
        limits = tap_limits(arguments.switch_fc * 1e-15, arguments.wake_fc * 1e-15,
                            delay=arguments.delay_ns * 1e-9)
    except ValueError as error:
        print(f"tap_filter: {error}", file=sys.stderr)
        return 1
    for limit in limits:
        print(f"{limit.event}_filter_pf = {limit.largest * 1e12:.4g}")
        print(f"{limit.event}_filter_above_pf = {limit.above * 1e12:.4g}")
    print(f"filter_pf = {worst(limits).largest * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
