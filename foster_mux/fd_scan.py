"""Figures of the differential scan: wake-up, channel switches, errors while READY is high and the held common mode."""

import sys

import numpy as np

from foster_mux.scan import channel_at, channel_writes, clock_edges, wake_and_sleep
from foster_mux.settling import WaveformError, edges, post_main, settle, value_at, worst

SIGNALS = ["outp", "outn", "ready", "en", "clk", "ch0", "ch1", "sample", "vcm",
           "srcp0", "srcn0", "srcp1", "srcn1", "srcp2", "srcn2", "srcp3", "srcn3"]
TOLERANCE = 1e-3
AVERAGE = 20e-9      # window of the held level at the end of a hold
GUARD = 2e-9         # READY falls on the edge that starts the next track


def measure(waves: dict) -> dict:
    time = waves["time"]
    threshold, clock = clock_edges(waves)
    difference = waves["outp"] - waves["outn"]
    common = (waves["outp"] + waves["outn"]) / 2

    # EVENTS
    wake, sleep = wake_and_sleep(waves, threshold)
    writes = channel_writes(waves, threshold)
    samples = edges(time, waves["sample"], threshold, rising=True)
    starts = []
    for kind, moments in (("write", writes), ("sample", samples)):
        for moment in moments:
            if wake < moment < sleep:
                registered = next((t for t in clock if t > moment), None)
                if registered is None:
                    raise WaveformError(f"no clock edge after a {kind}")
                starts.append((registered, kind, moment))
    ready_rise = [t for t in edges(time, waves["ready"], threshold, rising=True) if wake < t < sleep]
    ready_fall = [t for t in edges(time, waves["ready"], threshold, rising=False) if wake < t]
    if not ready_rise:
        raise WaveformError("READY never rose")

    # HOLDS
    # Each hold runs from a READY rise to the next READY fall. It began at the wake, at the
    # registering edge of a write or SAMPLE, or at the end of a hold that reached its limit.
    holds = []
    for ready in ready_rise:
        end = next((t for t in ready_fall if t > ready), None)
        if end is None or end > sleep:
            end = sleep
        earlier = [start for start in starts if start[0] < ready]
        began, kind = (earlier[-1][0], earlier[-1][1]) if earlier else (wake, "wake")
        previous_end = [t for t in ready_fall if t < ready]
        if previous_end and previous_end[-1] > began + GUARD:
            began, kind = previous_end[-1], "limit"
        holds.append({"ready": ready, "end": end - GUARD, "began": began, "kind": kind})

    # SETTLING
    results = {}
    steps = []
    for index, hold in enumerate(holds):
        hold["settling"] = settle(time, difference, hold["began"], hold["end"], TOLERANCE, hold=AVERAGE)
        if hold["kind"] == "write" and index > 0:
            before = holds[index - 1]["settling"].final
            steps.append((abs(hold["settling"].final - before), hold["settling"]))
    if holds[0]["kind"] != "wake":
        raise WaveformError("the first hold does not follow the wake")
    results["wakeup_us"] = holds[0]["settling"].settle_time * 1e6
    big = [result for step, result in steps if step > 2.0]
    rising = [result for result in big if result.final > 0]
    falling = [result for result in big if result.final < 0]
    if not rising or not falling:
        raise WaveformError("the scan holds no full-range step in both directions")
    results["rise_ns"] = worst(rising).settle_time * 1e9
    results["fall_ns"] = worst(falling).settle_time * 1e9
    results["settle_ns"] = worst(rising + falling).settle_time * 1e9
    sampled = [hold["settling"] for hold in holds if hold["kind"] == "sample"]
    if not sampled:
        raise WaveformError("no hold follows a SAMPLE")
    results["sample_ns"] = worst(sampled).settle_time * 1e9

    # ERRORS WHILE READY IS HIGH
    function_error = ready_error = common_error = 0.0
    seen = set()
    for hold in holds:
        ready, end = hold["ready"], hold["end"]
        channel = channel_at(waves, ready, threshold)
        seen.add(channel)
        source = (value_at(time, waves[f"srcp{channel}"], ready) - value_at(time, waves[f"srcn{channel}"], ready))
        function_error = max(function_error, abs(value_at(time, difference, ready) - source))
        held = (time >= ready) & (time <= end)
        ready_error = max(ready_error, float(np.max(np.abs(difference[held] - hold["settling"].final))))
        common_error = max(common_error, float(np.max(np.abs(common[held] - waves["vcm"][held]))))
    if seen != {0, 1, 2, 3}:
        raise WaveformError(f"READY was seen on channels {sorted(seen)} only")
    results["error_mv"] = function_error * 1e3
    results["ready_error_mv"] = ready_error * 1e3
    results["cm_error_mv"] = common_error * 1e3

    return results


def main() -> int:
    return post_main("fd_scan", SIGNALS, measure)


if __name__ == "__main__":
    sys.exit(main())
