import itertools

import pytest

from rastercells.cells.wiring import sides

RING = {
    "bottom": (-0.84, -0.84, 20.84, -0.43),
    "right": (20.43, -0.43, 20.84, 10.43),
    "top": (-0.84, 10.43, 20.84, 10.84),
    "left": (-0.84, -0.43, -0.43, 10.43),
}


@pytest.mark.parametrize("order", list(itertools.permutations(RING)))
def test_corners_go_to_the_longer_side_in_any_order(order):
    assert sides([("met1", RING[name]) for name in order]) == RING


def test_sides_of_boxes_apart():
    boxes = {"left": (0, 2, 1, 8), "right": (9, 2, 10, 8), "bottom": (2, 0, 8, 1), "top": (2, 9, 8, 10)}
    for order in (list(boxes), list(reversed(boxes))):
        assert sides([("met1", boxes[name]) for name in order]) == boxes


def test_no_pins_fail():
    with pytest.raises(ValueError):
        sides([])
