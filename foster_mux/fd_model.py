"""Model of the differential variant's wake-up: synchroniser and counts, the first track, then the flip-around settling."""

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from foster_mux.model import (CLOCK_NS, EN_PHASE_NS, SYNC_STAGES, TOLERANCE, Loop, ParameterError, read_object,
                              settle_time, two_pole_loop, typed_values)

# WAKE BENCH CONDITIONS
# These match benches/fd_model/wake.sp, and the bench checks the clock and EN phase against its waveform.
WAKE_DIFFERENCE_V = 1.0     # channel 0, INP0 - INN0


# PARAMETERS

@dataclass(frozen=True)
class FdParameters:
    corner: str
    temp_c: float
    unity_mhz: float            # differential loop gain crossing in hold, OUTSW and 2 pF a side
    phase_margin_deg: float     # of the same loop
    slew_vus: float             # OUTP - OUTN, 20 to 80% of the held +1.0 V, signal path alone
    track_cm_ns: float          # OTA on to the outputs' common mode at 95% of its rise, first track, signal path alone
    bias_start_ns: float        # BIAS_EN to the reference current's first rise to 90%
    shift_delay_ns: float       # level shifter, VDDL input to 3.3 V output
    flip_delay_ns: float        # TRACK at the level shifter's input falling to FLIP at half of VDD33
    clock_ns: float
    sync_stages: int
    ota_cycle: int
    track_wake: int             # cycles of the first track


POSITIVE = ("unity_mhz", "phase_margin_deg", "slew_vus", "track_cm_ns", "flip_delay_ns", "clock_ns", "sync_stages",
            "ota_cycle", "track_wake")


def parameters_from(data: dict, where: str = "parameters") -> FdParameters:
    values = typed_values(FdParameters, data, where, POSITIVE)
    if values["bias_start_ns"] < 0 or values["shift_delay_ns"] < 0:
        raise ParameterError(f"{where}: a delay is negative")
    if values["phase_margin_deg"] >= 90:
        raise ParameterError(f"{where}: a phase margin of {values['phase_margin_deg']} deg has no second pole")
    return FdParameters(**values)


def load_parameters(path) -> FdParameters:
    return parameters_from(read_object(path), str(path))


def save_parameters(parameters: FdParameters, path) -> None:
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


# HOLD

def hold_loop(parameters: FdParameters) -> Loop:
    """The flip-around loop on the difference: both sides slew together, so the difference slews at slew_vus."""
    return two_pole_loop(parameters.unity_mhz, parameters.phase_margin_deg, parameters.slew_vus,
                         parameters.slew_vus)


def hold_settle(parameters: FdParameters, difference: float = WAKE_DIFFERENCE_V) -> float:
    """FLIP closed to OUTP - OUTN within tolerance of the held difference, from an equalised start."""
    return settle_time(hold_loop(parameters), difference, TOLERANCE)


# SEQUENCE

@dataclass(frozen=True)
class Wakeup:
    bias_edge: float            # s after the EN pin, clock edge that raises BIAS_EN
    bias_ready: float
    ota_on: float               # OTA_EN, SEL, OUT_EN and the first track
    tracked: float              # outputs and bottom plates at the common mode
    flip: float                 # FLIP closed, hold begins
    settled: float              # OUTP - OUTN within tolerance of the held difference


def wakeup(parameters: FdParameters, difference: float = WAKE_DIFFERENCE_V,
           en_phase_ns: float = EN_PHASE_NS) -> Wakeup:
    """Wake-up from the EN pin, which rises en_phase_ns after a clock edge.

    The synchroniser and the counts are those of the single-ended model up to the OTA cycle,
    where OTA_EN, SEL, OUT_EN and the first track start together through their level shifters.
    The track lasts track_wake cycles; its end reaches FLIP through a level shifter and phdrv.
    The hold then settles the difference with the flip-around loop.
    """
    clock = parameters.clock_ns * 1e-9
    phase = en_phase_ns * 1e-9
    if not 0 < phase < clock:
        raise ParameterError(f"EN phase {en_phase_ns} ns lies outside the clock cycle")
    shift = parameters.shift_delay_ns * 1e-9

    bias_edge = clock - phase + parameters.sync_stages * clock
    bias_ready = bias_edge + shift + parameters.bias_start_ns * 1e-9
    ota_on = bias_edge + parameters.ota_cycle * clock + shift

    # The track needs the bias up and the common mode brought from the asleep outputs to VCM.
    tracked = max(ota_on, bias_ready) + parameters.track_cm_ns * 1e-9
    flip = bias_edge + (parameters.ota_cycle + parameters.track_wake) * clock + parameters.flip_delay_ns * 1e-9

    # A track cut short leaves at least its shortfall to the hold: the hold is taken to begin when the track is done.
    begin = max(flip, tracked)
    settled = begin + hold_settle(parameters, difference)
    return Wakeup(bias_edge, bias_ready, ota_on, tracked, flip, settled)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m foster_mux.fd_model")
    parser.add_argument("parameters", type=Path, help="fd_model_parameters.json of a model bench run")
    options = parser.parse_args(argv)
    try:
        parameters = load_parameters(options.parameters)
        for name, value in asdict(wakeup(parameters)).items():
            print(f"{name}_ns = {value * 1e9:.6g}")
        print(f"hold_settle_ns = {hold_settle(parameters) * 1e9:.6g}")
        return 0
    except (ParameterError, OSError) as error:
        print(f"fd_model: {error}", file=sys.stderr)
        return 1


__all__ = ["CLOCK_NS", "SYNC_STAGES", "FdParameters", "Wakeup", "hold_loop", "hold_settle", "load_parameters",
           "parameters_from", "save_parameters", "wakeup"]

if __name__ == "__main__":
    sys.exit(main())
