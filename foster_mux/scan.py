"""Figures of the whole-channel scan: wake-up, channel-switch settling, errors while READY is high, held sample."""

import sys

import numpy as np

from foster_mux.settling import WaveformError, edges, post_main, settle, value_at, worst

SIGNALS = ["out", "ready", "en", "clk", "ch0", "ch1", "src0", "src1", "src2", "src3"]
TOLERANCE = 1e-3
HOLD_DELAY = 0.5e-6


def channel_at(waves: dict, at: float, threshold: float) -> int:
    bit0 = value_at(waves["time"], waves["ch0"], at) > threshold
    bit1 = value_at(waves["time"], waves["ch1"], at) > threshold
    return int(bit0) + 2 * int(bit1)


def clock_edges(waves: dict) -> tuple[float, list[float]]:
    """Half the logic level, and the rising edges of the clock."""
    logic_high = float(np.max(waves["clk"]))
    if logic_high < 0.5:
        raise WaveformError("the clock never rose")
    threshold = logic_high / 2
    return threshold, edges(waves["time"], waves["clk"], threshold)


def wake_and_sleep(waves: dict, threshold: float) -> tuple[float, float]:
    """The one rise and the one fall of EN."""
    en_rise = edges(waves["time"], waves["en"], threshold, rising=True)
    en_fall = edges(waves["time"], waves["en"], threshold, rising=False)
    if len(en_rise) != 1 or len(en_fall) != 1:
        raise WaveformError(f"expected one wake and one sleep, found {len(en_rise)} and {len(en_fall)}")
    return en_rise[0], en_fall[0]


def channel_writes(waves: dict, threshold: float) -> list[float]:
    """Times at which the CH code changes, two bits moving together counted once."""
    writes = sorted(t for name in ("ch0", "ch1") for rising in (True, False)
                    for t in edges(waves["time"], waves[name], threshold, rising=rising))
    return [t for index, t in enumerate(writes) if index == 0 or t - writes[index - 1] > 5e-9]


def measure(waves: dict) -> dict:
    time = waves["time"]
    threshold, clock = clock_edges(waves)

    # EVENTS
    wake, sleep = wake_and_sleep(waves, threshold)
    writes = [t for t in channel_writes(waves, threshold) if wake < t < sleep]
    # one write during wake-up, then the channel changes after READY
    if len(writes) < 2:
        raise WaveformError(f"expected channel writes after the wake, found {len(writes)}")
    segment_ends = writes[1:] + [sleep]
    ready_rise = edges(time, waves["ready"], threshold, rising=True)

    # WAKE-UP ON THE FIRST CHANNEL
    wake_end = segment_ends[0]
    wakeup = settle(time, waves["out"], wake, wake_end, TOLERANCE)
    results = {"wakeup_us": wakeup.settle_time * 1e6}

    window = (time >= wake) & (time <= wake_end)
    results["wake_overshoot_mv"] = max(0.0, float(np.max(waves["out"][window])) - wakeup.final) * 1e3

    # CHANNEL SWITCHES
    # The dip is how far OUT leaves the interval between the old and the new tap.
    steps = []
    dip = 0.0
    for start_write, end in zip(writes[1:], segment_ends[1:]):
        registered = next((t for t in clock if t > start_write), None)
        if registered is None:
            raise WaveformError("no clock edge after a channel write")
        steps.append((registered, end, settle(time, waves["out"], registered, end, TOLERANCE)))

        old = value_at(time, waves[f"src{channel_at(waves, start_write - 2e-9, threshold)}"], start_write)
        new = value_at(time, waves[f"src{channel_at(waves, registered, threshold)}"], registered)
        window = (time >= start_write) & (time <= end)
        out = waves["out"][window]
        dip = max(dip, float(np.max(min(old, new) - out)), float(np.max(out - max(old, new))))
    results["switch_dip_mv"] = max(dip, 0.0) * 1e3

    big = [step for step in steps if abs(step[2].final - step[2].initial) > 1.0]
    rises = [step[2] for step in big if step[2].direction == "rising"]
    falls = [step[2] for step in big if step[2].direction == "falling"]
    if not rises or not falls:
        raise WaveformError("the scan holds no full-range rising and falling step")
    results["rise_ns"] = worst(rises).settle_time * 1e9
    results["fall_ns"] = worst(falls).settle_time * 1e9
    results["settle_ns"] = worst(rises + falls).settle_time * 1e9

    # ERRORS FROM READY TO THE END OF EACH SEGMENT
    # A conversion may start at any time while READY is high, so the READY error is the worst
    # distance from the settled value over that whole stretch, not its value at the READY edge.
    segments = [(wake, wake_end, wakeup)] + steps
    function_error = 0.0
    ready_error = 0.0
    seen = set()
    for begin, end, result in segments:
        inside = [t for t in ready_rise if begin < t < end]
        if len(inside) != 1:
            raise WaveformError(f"READY rose {len(inside)} times between {begin:.3g} and {end:.3g} s")
        ready = inside[0]
        channel = channel_at(waves, ready, threshold)
        seen.add(channel)
        out = value_at(time, waves["out"], ready)
        source = value_at(time, waves[f"src{channel}"], ready)
        function_error = max(function_error, abs(out - source))
        held = (time >= ready) & (time <= end)
        ready_error = max(ready_error, float(np.max(np.abs(waves["out"][held] - result.final))))
    if seen != {0, 1, 2, 3}:
        raise WaveformError(f"READY was seen on channels {sorted(seen)} only")
    results["error_mv"] = function_error * 1e3
    results["ready_error_mv"] = ready_error * 1e3

    # HELD SAMPLE AFTER SLEEP
    if time[-1] < sleep + HOLD_DELAY:
        raise WaveformError("the record ends before the held sample can be judged")
    before = value_at(time, waves["out"], sleep)
    after = value_at(time, waves["out"], sleep + HOLD_DELAY)
    results["hold_error_mv"] = abs(after - before) * 1e3
    return results


def main() -> int:
    return post_main("scan", SIGNALS, measure)


if __name__ == "__main__":
    sys.exit(main())
