"""Settling of a step on a sampled waveform, and the ngspice files it comes from."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The waveform is empty, truncated or unreadable, so no figure can come from it."""


@dataclass
class Settling:
    start: float            # s, the step's reference edge
    initial: float          # V, just before the edge
    final: float            # V, at the end of the window
    direction: str          # "rising" or "falling"
    settle_time: float      # s, from start to the last exit from the band
    time_constant: float    # s, from the exponential tail, nan when too short to fit


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with one vector per name (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    rows = []
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def _check(time: np.ndarray, value: np.ndarray) -> None:
    if time.size < 2 or value.size != time.size:
        raise WaveformError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform has a sample that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")


def value_at(time: np.ndarray, value: np.ndarray, at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def settle(time, value, start: float, end: float, tolerance: float = 1e-3,
           final: float | None = None, hold: float = 20e-9) -> Settling:
    """Settling of the step at start, judged in the window start..end.

    The final value is the mean over the last `hold` seconds of the window unless given.
    The window must reach `end`, and the waveform must stay in the band for at least
    `hold` before it, otherwise the record is taken as truncated.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check(time, value)
    if not end > start:
        raise WaveformError("window ends before it starts")
    if time[0] > start or time[-1] < end - 1e-15:
        raise WaveformError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window {start:.4g} to {end:.4g} s")

    inside = (time >= start) & (time <= end)
    window_time = time[inside]
    window_value = value[inside]
    if window_time.size < 4:
        raise WaveformError("too few samples in the window")

    if final is None:
        tail = window_time >= end - hold
        final = float(np.mean(window_value[tail]))
    initial = value_at(time, value, start)
    direction = "rising" if final >= initial else "falling"

    outside = np.abs(window_value - final) > tolerance
    if outside[-1]:
        raise WaveformError("waveform is still outside the band at the end of the window")
    if np.any(outside):
        last = int(np.nonzero(outside)[0][-1])
        # crossing into the band, between the last sample outside and the next one
        t0, t1 = window_time[last], window_time[last + 1]
        e0 = abs(window_value[last] - final) - tolerance
        e1 = abs(window_value[last + 1] - final) - tolerance
        crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
        settle_time = crossing - start
    else:
        settle_time = 0.0
    if end - (start + settle_time) < hold:
        raise WaveformError("waveform settles too close to the end of the window to judge")

    return Settling(start, initial, final, direction, settle_time,
                    time_constant(window_time, window_value, final, tolerance))


def time_constant(time: np.ndarray, value: np.ndarray, final: float, tolerance: float) -> float:
    """Time constant of the exponential tail: fit of log error between 10 tolerances and a third of the step."""
    error = np.abs(value - final)
    if error.size == 0:
        return math.nan
    top = error.max() / 3
    use = (error > 10 * tolerance) & (error < top)
    if np.count_nonzero(use) < 5:
        return math.nan
    slope, _ = np.polyfit(time[use], np.log(error[use]), 1)
    return -1.0 / slope if slope < 0 else math.nan


def worst(results: list[Settling]) -> Settling:
    """The slower of several settlings."""
    if not results:
        raise WaveformError("no settling to compare")
    return max(results, key=lambda result: result.settle_time)


def edges(time: np.ndarray, value: np.ndarray, threshold: float, rising: bool = True,
          after: float = -math.inf) -> list[float]:
    """Times at which the waveform crosses threshold in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check(time, value)
    above = value > threshold
    if rising:
        cross = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        cross = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in cross:
        v0, v1 = value[index], value[index + 1]
        t = time[index] + (time[index + 1] - time[index]) * (threshold - v0) / (v1 - v0)
        if t > after:
            found.append(float(t))
    return found


def post_main(bench: str, signals: list[str], measure) -> int:
    """A bench's post step: BENCH.dat from the run folder, each figure printed as name = value."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = measure(read_wrdata(folder / f"{bench}.dat", signals))
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
