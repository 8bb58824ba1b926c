import tomllib
from pathlib import Path

import pytest

SECTION = "Layout"


def layout_tables(text: str) -> list[list[list[str]]]:
    """The simple tables of the pixel manual's layout section, as rows of cells."""
    lines = text.splitlines()
    start = lines.index(SECTION) + 2
    end = next(index for index in range(start, len(lines) - 1)
               if set(lines[index + 1]) == {"-"} and lines[index + 1]
               and len(lines[index + 1]) == len(lines[index]))
    tables, rows, rules = [], [], 0
    for line in lines[start:end]:
        if line and set(line.replace(" ", "")) == {"="}:
            rules += 1
            if rules == 3:
                tables.append(rows[1:])
                rows, rules = [], 0
            continue
        if rules:
            rows.append(line.split())
    return tables


def floorplan_tables(plan: dict) -> list[list[list[str]]]:
    def text(value) -> str:
        return str(value)

    pins = []
    for entry in plan["pin"]:
        if "from_bottom" in entry:
            where = f"{entry['from_bottom']} over the bottom edge"
        elif "from_top" in entry:
            where = f"{entry['from_top']} under the top edge"
        else:
            where = "on the n-tap"
        pins.append([entry["port"], *where.split()])
    return [
        [[entry["name"], text(entry["x"]), text(entry["y"]), entry["turn"]]
         for entry in plan["device"]],
        [[entry["name"], entry["layer"], text(entry["at"]), text(entry["width"])]
         for entry in plan["line"]],
        [["strap", entry["net"], "met2", text(entry["at"])] for entry in plan["strap"]]
        + [["bar", entry["net"], "met1", text(entry["at"])] for entry in plan["bar"]],
        [[entry["device"], entry["plate"], entry["layer"], text(entry["at"]),
          text(entry["width"])] for entry in plan["leg"]],
        pins,
    ]


def without_nets(legs: list[list[str]]) -> list[list[str]]:
    return [row[:2] + row[3:] for row in legs]


@pytest.fixture(scope="module")
def tables(repo: Path):
    manual = layout_tables((repo / "doc" / "pixel.rst").read_text())
    plan = floorplan_tables(tomllib.loads((repo / "layout" / "pixel.toml").read_text()))
    return manual, plan


def test_manual_holds_the_floorplan(tables):
    manual, plan = tables
    assert len(manual) == len(plan)
    manual[3] = without_nets(manual[3])
    assert manual == plan


def test_a_moved_device_is_seen(tables):
    manual, plan = tables
    plan[0][0][1] = str(float(plan[0][0][1]) + 0.1)
    assert manual[0] != plan[0]


def test_manual_without_the_section_fails():
    with pytest.raises(ValueError):
        layout_tables("CTIA pixel\n==========\n\nDevices\n-------\n")
