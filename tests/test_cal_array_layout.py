import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cal_array_layout", ROOT / "layout" / "cal_array.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

SIZES = [1, 2, 4, 8, 8, 8]
CENTRE = 3.5


def groups(places):
    found = {}
    for place, name in places.items():
        found.setdefault(name, []).append(place)
    return found


def problems(text):
    """What is wrong with a placement table; empty when it is a good one."""
    rows = [line.split() for line in text.strip().splitlines()]
    if len(rows) != 8 or any(len(row) != 8 for row in rows):
        return ["not 8 x 8 places"]
    places = layout.placement(text)
    found = groups(places)
    wrong = []
    for side in "pn":
        sizes = [len(found.get(f"{side}{bit}", [])) for bit in range(6)]
        if sizes != SIZES:
            wrong.append(f"side {side} has groups of {sizes}")
        for bit in range(6):
            units = found.get(f"{side}{bit}", [])
            if not units:
                continue
            row = sum(r for r, _ in units) / len(units)
            column = sum(c for _, c in units) / len(units)
            if abs(row - CENTRE) > 0.5 or abs(column - CENTRE) > 0.5:
                wrong.append(f"{side}{bit} has its centroid at row {row}, column {column}")
    for (row, column), name in places.items():
        if name not in {"d"} | {f"{side}{bit}" for side in "pn" for bit in range(6)}:
            wrong.append(f"unknown unit {name} at row {row}, column {column}")
        elif name != "d" and name[0] != "pn"[(row + column) % 2]:
            wrong.append(f"{name} at row {row}, column {column} breaks the checkerboard")
    if len(found.get("d", [])) != 2:
        wrong.append("the grid must hold exactly two dummies")
    return wrong


def table(places):
    return "\n".join(" ".join(places[row, column] for column in range(8)) for row in reversed(range(8)))


def swap(first, second):
    places = layout.placement()
    places[first], places[second] = places[second], places[first]
    return table(places)


def test_the_drawn_placement_is_good():
    assert problems(layout.PLACEMENT) == []


def test_single_units_sit_next_to_the_centre():
    found = groups(layout.placement())
    assert found["p0"] == [(3, 3)]
    assert found["n0"] == [(3, 4)]


def test_the_n_side_mirrors_the_p_side():
    places = layout.placement()
    for (row, column), name in places.items():
        mirrored = places[row, 7 - column]
        assert mirrored == ("d" if name == "d" else "pn"[name[0] == "p"] + name[1])


def test_a_missing_unit_fails():
    text = layout.PLACEMENT.replace("p3", "d ", 1)
    assert any("side p has groups of [1, 2, 4, 7, 8, 8]" in line for line in problems(text))


def test_two_units_on_one_place_fail():
    # a p3 unit drawn over the p4 unit at row 0, column 2
    places = layout.placement()
    places[0, 2] = "p3"
    assert any("side p has groups of [1, 2, 4, 9, 7, 8]" in line for line in problems(table(places)))


def test_a_unit_off_its_place_fails():
    text = swap((0, 0), (0, 6))
    assert any(line.startswith("p3 has its centroid") for line in problems(text))
    assert any(line.startswith("p4 has its centroid") for line in problems(text))


def test_a_unit_on_the_other_colour_fails():
    text = swap((3, 3), (3, 4))
    assert any("checkerboard" in line for line in problems(text))


def test_every_group_has_a_line_of_its_own():
    assert sorted(layout.LINES) == sorted(f"{side}{bit}" for side in "pn" for bit in range(6))
    assert len(set(layout.LINES.values())) == len(layout.LINES)


def test_every_unit_reaches_its_line():
    layout.draw(layout.placement())


def test_a_line_beyond_the_reach_of_a_lane_fails(monkeypatch):
    # n4 has units in row 0, whose lane ends a halo short of the island in row 2
    monkeypatch.setitem(layout.LINES, "n4", 17)
    with pytest.raises(ValueError, match="cannot reach its line"):
        layout.draw(layout.placement())
