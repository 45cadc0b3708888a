# ----------------------------------------------------------------------------
# test_sizing.py   unit counts, swing range and pair sizes
# ----------------------------------------------------------------------------

import pytest

from yomdel import sizing


@pytest.mark.parametrize("text, count", [("10u", 1), ("30u", 3), ("90u", 9), ("3e-5", 3), ("30uA", 3)])
def test_whole_units(text, count):
    assert sizing.units(sizing.parse_current(text)) == count


@pytest.mark.parametrize("text", ["25u", "10.5u", "0u", "5u", "31u"])
def test_partial_units_refused(text):
    with pytest.raises(sizing.SizingError):
        sizing.units(sizing.parse_current(text))


@pytest.mark.parametrize("text", ["", "thirty", "30x", "-10u", "30 u A"])
def test_garbled_current_refused(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_current(text)


@pytest.mark.parametrize("swing", [0.40, 0.42, 0.46])
def test_swing_inside_range(swing):
    assert sizing.check_swing(swing) == swing


@pytest.mark.parametrize("swing", [0.399, 0.461, 0.0, 1.2])
def test_swing_outside_range(swing):
    with pytest.raises(sizing.SizingError):
        sizing.check_swing(swing)


def test_loads_and_tails_are_unit_counts():
    for current in (10e-6, 30e-6, 90e-6):
        sizes = sizing.Sizes(current)
        assert sizes.tail_fingers == sizes.units * sizing.TAIL_FINGERS
        assert sizes.load_fingers == sizes.units
        assert sizes.load_w == pytest.approx(sizes.units * sizing.LOAD_FINGER_W)


def test_pair_fingers_even_and_growing():
    counts = [sizing.pair_fingers(units, 0.42) for units in (1, 3, 9)]
    assert all(count % 2 == 0 for count in counts)
    assert counts == sorted(counts)
    assert counts[1] == sizing.PAIR_FINGERS_30U
    assert sizing.pair_fingers(3, 0.40) >= sizing.pair_fingers(3, 0.46)


def test_finger_widths_on_grid():
    # The kit's PCells draw broken devices for fingers under 0.3 um or off 10 nm.
    for width in (sizing.TAIL_FINGER_W, sizing.LOAD_FINGER_W, sizing.PAIR_FINGER_W):
        assert width >= 0.3
        assert round(width * 100, 6) == round(width * 100)
