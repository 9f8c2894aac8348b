"""The differential model bench: block decks at one corner, the model's parameters, and one transistor wake-up of the whole variant."""

import argparse
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from foster_mux.fd_model import (CLOCK_NS, SYNC_STAGES, WAKE_DIFFERENCE_V, FdParameters, hold_settle,
                                 load_parameters, parameters_from, save_parameters, wakeup)
from foster_mux.model import TOLERANCE, ParameterError
from foster_mux.model_bench import (MODEL_DECKS, ROOT, RTL, BenchError, environment, figures, finish_deck,
                                    shift_delay, slew_rate, start_deck, wake_start)
from foster_mux.model_bench import sequencer_counts as counts_of
from foster_mux.settling import WaveformError, edges, read_wrdata, settle

FD_DECKS = ROOT / "benches" / "fd_model"
BLOCKS = {
    # deck: figures it must print
    "fd_loop": (ROOT / "benches" / "fd_loop.sp", ["pm_hold_deg", "unity_mhz_hold"]),
    "fd_phases": (ROOT / "benches" / "fd_phases.sp", ["hold_flip_ns"]),
    "startup": (ROOT / "benches" / "startup.sp", ["rise_long_ns"]),
    "shift": (MODEL_DECKS / "shift.sp", []),
    "hold": (FD_DECKS / "hold.sp", []),
}
WAKE_DECK = FD_DECKS / "wake.sp"
FIXED = ("corner", "temp_c", "clock_ns", "sync_stages", "ota_cycle", "track_wake")   # not printed

# HOLD DECK EVENTS
# benches/fd_signal.inc: the OTA and the first track from 450 ns, FLIP closing at 955 ns, the record to 1.25 us.
HOLD_OTA_S = 450e-9
HOLD_FLIP_S = 955e-9
HOLD_END_S = 1.25e-6
TRACK_WINDOW_S = 40e-9      # the common mode's level before the flip, averaged
TRACK_SHARE = 0.95          # of the common mode's rise in track
WAKE_END_S = 1.75e-6


def sequencer_counts(path=RTL) -> dict:
    """OTA_CYCLE and TRACK_WAKE of the sequencer's RTL."""
    return counts_of(path, ("OTA_CYCLE", "TRACK_WAKE"))


def hold_figures(folder: Path) -> dict:
    """Slew rate and settling of the difference after the flip, and the common mode's arrival in the first track."""
    waves = read_wrdata(folder / "hold.dat", ["outp", "outn", "ota_en", "flip", "vdd33"])
    time = waves["time"]
    half = float(np.max(waves["vdd33"])) / 2
    ota = edges(time, waves["ota_en"], half, rising=True)
    flip = edges(time, waves["flip"], half, rising=True)
    if len(ota) != 1 or len(flip) != 1 or abs(ota[0] - HOLD_OTA_S) > 5e-9 or abs(flip[0] - HOLD_FLIP_S) > 5e-9:
        raise BenchError(f"hold deck: OTA_EN rose at {ota}, FLIP at {flip}; the bench takes "
                         f"{HOLD_OTA_S * 1e9:.0f} and {HOLD_FLIP_S * 1e9:.0f} ns")
    difference = waves["outp"] - waves["outn"]
    common = (waves["outp"] + waves["outn"]) / 2
    rate = slew_rate(time, difference, flip[0], HOLD_END_S)
    if rate <= 0:
        raise BenchError("hold deck: the difference fell after the flip")
    try:
        held = settle(time, difference, flip[0], HOLD_END_S, TOLERANCE).settle_time
    except WaveformError as error:
        raise WaveformError(f"hold deck: {error}") from None
    tracked = common_mode_arrival(time, common, ota[0], flip[0])
    return {"slew_vus": rate / 1e6, "track_cm_ns": tracked, "transistor_hold_ns": held * 1e9}


def common_mode_arrival(time, common, start: float, flip: float) -> float:
    """OTA on to the output common mode's first arrival within TRACK_SHARE of its rise in the first track.

    The outputs share their charge with the asleep ADC capacitors when the output switches
    close, so the rise starts from the lowest level just after start. Its end is the level
    averaged over TRACK_WINDOW_S before the flip. The common mode's slow tail after that is
    the CMFB's, and the hold's difference does not wait for it.
    """
    early = (time >= start) & (time <= start + 20e-9)
    late = (time >= flip - TRACK_WINDOW_S - 5e-9) & (time <= flip - 5e-9)
    if not early.any() or not late.any():
        raise WaveformError("hold deck: the first track is not in the record")
    low = float(np.min(common[early]))
    final = float(np.mean(common[late]))
    if final - low < 10 * TOLERANCE:
        raise BenchError(f"hold deck: the common mode rose {(final - low) * 1e3:.1f} mV in the first track")
    arrival = edges(time, common, low + TRACK_SHARE * (final - low), rising=True, after=start)
    if not arrival or arrival[0] >= flip:
        raise BenchError("hold deck: the common mode did not arrive before the flip")
    return (arrival[0] - start) * 1e9


def block_parameters(env, logs: dict) -> tuple[FdParameters, dict]:
    loop = figures(logs["fd_loop"], BLOCKS["fd_loop"][1])
    hold = hold_figures(env.folder / "hold")
    counts = sequencer_counts()
    parameters = parameters_from({
        "corner": env.corner,
        "temp_c": env.temp_c,
        "unity_mhz": loop["unity_mhz_hold"],
        "phase_margin_deg": loop["pm_hold_deg"],
        "slew_vus": hold["slew_vus"],
        "track_cm_ns": hold["track_cm_ns"],
        "bias_start_ns": figures(logs["startup"], BLOCKS["startup"][1])["rise_long_ns"],
        "shift_delay_ns": shift_delay(env.folder / "shift"),
        "flip_delay_ns": figures(logs["fd_phases"], BLOCKS["fd_phases"][1])["hold_flip_ns"],
        "clock_ns": CLOCK_NS,
        "sync_stages": SYNC_STAGES,
        "ota_cycle": counts["ota_cycle"],
        "track_wake": counts["track_wake"],
    }, "block benches")
    return parameters, {"transistor_hold_ns": hold["transistor_hold_ns"]}


def transistor_wakeup(folder: Path) -> tuple[float, float]:
    """EN to OUTP - OUTN settled, and FLIP crossing half of VDD33, both from the EN pin."""
    waves = read_wrdata(folder / "wake.dat", ["outp", "outn", "en", "clk", "ready", "vdd33", "flip"])
    time = waves["time"]
    en = wake_start(waves)
    flip = edges(time, waves["flip"], float(np.max(waves["vdd33"])) / 2, rising=True, after=en)
    if len(flip) != 1:
        raise BenchError(f"FLIP closed {len(flip)} times in the wake")
    try:
        settled = settle(time, waves["outp"] - waves["outn"], en, WAKE_END_S, TOLERANCE).settle_time
    except WaveformError as error:
        raise WaveformError(f"wake deck: {error}") from None
    if en + settled <= flip[0]:
        raise BenchError("the difference settled before FLIP closed")
    return settled, flip[0] - en


def bench() -> int:
    env = environment()
    env.folder.mkdir(parents=True, exist_ok=True)

    # The whole-variant wake-up runs beside the block decks, which follow one another.
    wake = start_deck(env, "wake", WAKE_DECK, "fd_sequencer.spice")
    logs = {}
    try:
        for name, (deck, _) in BLOCKS.items():
            logs[name] = finish_deck(*start_deck(env, name, deck))
        parameters, report = block_parameters(env, logs)
        save_parameters(parameters, env.folder / "fd_model_parameters.json")
        finish_deck(*wake)
        measured, measured_flip = transistor_wakeup(env.folder / "wake")
    finally:
        if wake[0].poll() is None:
            wake[0].kill()
            wake[0].wait()

    parameters = load_parameters(env.folder / "fd_model_parameters.json")
    report.update({name: value for name, value in asdict(parameters).items() if name not in FIXED})
    model_hold = hold_settle(parameters, WAKE_DIFFERENCE_V)
    report["model_hold_ns"] = model_hold * 1e9
    report["hold_error_pct"] = abs(model_hold * 1e9 - report["transistor_hold_ns"]) / report["transistor_hold_ns"] * 100

    predicted = wakeup(parameters)
    report["model_wakeup_us"] = predicted.settled * 1e6
    report["transistor_wakeup_us"] = measured * 1e6
    report["wakeup_us"] = measured * 1e6
    report["error_pct"] = abs(predicted.settled - measured) / measured * 100
    report["model_flip_ns"] = predicted.flip * 1e9
    report["transistor_flip_ns"] = measured_flip * 1e9
    after_model = predicted.settled - max(predicted.flip, predicted.tracked)
    after_transistor = measured - measured_flip
    report["model_after_flip_ns"] = after_model * 1e9
    report["transistor_after_flip_ns"] = after_transistor * 1e9
    report["settle_error_pct"] = abs(after_model - after_transistor) / after_transistor * 100
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    argparse.ArgumentParser(prog="python3 -m foster_mux.fd_model_bench").parse_args(argv)
    try:
        return bench()
    except (ParameterError, BenchError, WaveformError, OSError) as error:
        print(f"fd_model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
