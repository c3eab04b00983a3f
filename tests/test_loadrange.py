import pytest

from fuma.loadrange import RangeError, crossing, describe, pdp, step_for, table


def figures(delay, energy=10.0, inputs=5.0):
    return {"delay_ps": delay, "energy_fj": energy, "input_fj": inputs}


def row(load, sized, unsized):
    return load, {"sized": figures(sized), "unsized": figures(unsized)}


def delay(side):
    return side["delay_ps"]


def test_pdp_is_energy_with_inputs_times_delay():
    assert pdp(figures(300.0, 28.33, 16.33)) == pytest.approx(13.398)


def test_crossing_between_two_loads_in_either_order():
    rows = [row(0, 90, 100), row(20, 99, 100), row(40, 101, 100), row(80, 120, 100)]
    assert crossing(rows, delay) == (20, 40)
    assert crossing(rows[::-1], delay) == (20, 40)


def test_crossing_just_at_one():
    assert crossing([row(0, 99.9, 100), row(10, 100.0, 100)], delay) == (0, 10)


def test_no_crossing_and_a_crossing_from_the_start():
    assert crossing([row(0, 90, 100), row(50, 99.99, 100)], delay) is None
    assert crossing([row(0, 101, 100), row(50, 90, 100)], delay) == (None, 0)


def test_empty_or_repeated_loads_fail():
    with pytest.raises(RangeError, match="no load"):
        crossing([], delay)
    with pytest.raises(RangeError, match="twice"):
        crossing([row(0, 90, 100), row(0, 91, 100)], delay)


def test_a_missing_figure_fails():
    with pytest.raises(KeyError):
        crossing([(0, {"sized": {"delay_ps": 1.0}, "unsized": figures(1.0)})], pdp)


def test_summary_and_table():
    rows = [row(0, 90, 100), row(50, 120, 100)]
    assert describe(rows) == ("The sized cell has the lower PDP with inputs up to 0 fF of added load, and not at 50 fF. "
                              "The sized cell has the lower delay up to 0 fF of added load, and not at 50 fF.\n")
    assert "     - 1.200" in table("energy_fap", "typ", rows)


def test_step_grows_with_the_load():
    assert step_for(0) == 1.0
    assert step_for(300) == 7.0
