import math

import pytest

from foster_mux import tap_filter
from foster_mux.tap_filter import Limit, largest_capacitor, tap_error, tap_limits, worst

# 5 pF through 10 kohm is 50 ns; after 100 ns the error is Q / 5 pF / e^2, so this charge gives 1 mV.
KNOWN_CAPACITANCE = 5e-12
KNOWN_TIME = 100e-9
KNOWN_CHARGE = 1e-3 * KNOWN_CAPACITANCE * math.exp(2)


def test_error_of_a_known_tap():
    assert tap_error(KNOWN_CHARGE, KNOWN_CAPACITANCE, KNOWN_TIME) == pytest.approx(1e-3, rel=1e-9)
    assert tap_error(-KNOWN_CHARGE, KNOWN_CAPACITANCE, KNOWN_TIME) == pytest.approx(1e-3, rel=1e-9)


def test_largest_capacitor_recovers_the_known_one():
    limit = largest_capacitor(KNOWN_CHARGE, KNOWN_TIME)
    assert limit.largest == pytest.approx(KNOWN_CAPACITANCE, rel=1e-4)
    # the error peaks at t / R = 10 pF, so the large range starts beyond it
    assert limit.above > 10e-12
    assert tap_error(KNOWN_CHARGE, limit.above, KNOWN_TIME) == pytest.approx(1e-3, rel=1e-4)
    assert limit.above < KNOWN_CHARGE / 1e-3


def test_charge_put_on_the_tap_counts_the_same():
    assert largest_capacitor(-KNOWN_CHARGE, KNOWN_TIME).largest == pytest.approx(KNOWN_CAPACITANCE, rel=1e-4)


def test_resistance_and_time_move_the_limit():
    half = largest_capacitor(KNOWN_CHARGE, KNOWN_TIME, resistance=5e3)
    assert half.largest > 1.5 * KNOWN_CAPACITANCE
    shorter = largest_capacitor(KNOWN_CHARGE, KNOWN_TIME / 2)
    assert shorter.largest < 0.7 * KNOWN_CAPACITANCE


def test_mux_capacitance_comes_off_the_filter():
    limit = largest_capacitor(KNOWN_CHARGE, KNOWN_TIME, mux_capacitance=1e-12)
    assert limit.largest == pytest.approx(KNOWN_CAPACITANCE - 1e-12, rel=1e-4)


def test_small_charge_settles_on_any_capacitor():
    limit = largest_capacitor(1e-15, KNOWN_TIME)
    assert math.isinf(limit.largest)
    assert limit.above == 0.0


def test_limits_use_the_sequencer_counts():
    switch, wake = tap_limits(240e-15, 120e-15, delay=0.0)
    assert switch.event == "switch" and switch.time == pytest.approx(250e-9)
    assert wake.event == "wake" and wake.time == pytest.approx(400e-9)


def test_switch_and_wake_are_not_exchanged():
    switch, wake = tap_limits(240e-15, 120e-15)
    swapped_switch, swapped_wake = tap_limits(120e-15, 240e-15)
    assert switch.charge == 240e-15 and wake.charge == 120e-15
    assert swapped_wake.largest < wake.largest
    assert swapped_switch.largest > switch.largest


def test_worst_takes_the_smaller_limit_in_either_order():
    small = Limit("switch", 1e-13, 2e-7, 5e-12, 1e-10)
    large = Limit("wake", 1e-13, 4e-7, 9e-12, 1e-10)
    assert worst([small, large]) is small
    assert worst([large, small]) is small


@pytest.mark.parametrize("charge, time", [(math.nan, 1e-7), (None, 1e-7), (0.0, 1e-7), (1e-13, 0.0),
                                          (1e-13, -1e-7), (1e-13, math.inf)])
def test_garbled_input_fails(charge, time):
    with pytest.raises(ValueError):
        largest_capacitor(charge, time)


def test_no_limits_fails():
    with pytest.raises(ValueError):
        worst([])


def test_command_prints_and_fails(capsys):
    assert tap_filter.main(["--switch-fc", "240", "--wake-fc", "120"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["filter_pf"]) == pytest.approx(float(printed["switch_filter_pf"]))
    assert tap_filter.main(["--switch-fc", "nan", "--wake-fc", "120"]) == 1
    with pytest.raises(SystemExit):
        tap_filter.main(["--switch-fc", "240"])
