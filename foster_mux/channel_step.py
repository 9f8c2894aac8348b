"""Settling of the channel step bench, timed from the select input that changes first."""

import sys

import numpy as np

from foster_mux.settling import WaveformError, edges, post_main, settle, worst

SIGNALS = ["out", "select1", "select2", "vddl"]
TOLERANCE = 1e-3
SMALLEST_STEP = 1.0


def one_edge(found: list[float], name: str) -> float:
    if len(found) != 1:
        raise WaveformError(f"expected one {name}, found {len(found)}")
    return found[0]


def measure(waves: dict) -> dict:
    time = waves["time"]
    logic_high = float(np.max(waves["vddl"]))
    if logic_high < 0.5:
        raise WaveformError("the logic supply never rose")
    threshold = logic_high / 2

    # SWAPS
    # SEL1 rises at the wake and again for the step down, SEL2 rises for the step up.
    select1_rises = edges(time, waves["select1"], threshold, rising=True)
    if len(select1_rises) != 2:
        raise WaveformError(f"expected SEL1 to rise at the wake and at the step down, found {len(select1_rises)}")
    up_new = one_edge(edges(time, waves["select2"], threshold, rising=True), "rise of SEL2")
    up_old = one_edge(edges(time, waves["select1"], threshold, rising=False), "fall of SEL1")
    down_new = select1_rises[1]
    down_old = one_edge(edges(time, waves["select2"], threshold, rising=False), "fall of SEL2")
    up = min(up_new, up_old)
    down = min(down_new, down_old)
    if not select1_rises[0] < up < down:
        raise WaveformError("the selects do not change in the order wake, step up, step down")

    # The step down gets a window as long as the step up's, so a short record fails.
    rise = settle(time, waves["out"], up, down, TOLERANCE)
    fall = settle(time, waves["out"], down, down + (down - up), TOLERANCE)
    for result, direction in ((rise, "rising"), (fall, "falling")):
        if result.direction != direction or abs(result.final - result.initial) < SMALLEST_STEP:
            raise WaveformError(f"the {direction} step moved OUT from {result.initial:.3f} to {result.final:.3f} V")
    return {"rise_ns": rise.settle_time * 1e9, "fall_ns": fall.settle_time * 1e9,
            "settle_ns": worst([rise, fall]).settle_time * 1e9}


def main() -> int:
    return post_main("channel_step", SIGNALS, measure)


if __name__ == "__main__":
    sys.exit(main())
