from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "rom_column.spice"


def devices():
    found = []
    for line in NETLIST.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x") or not words[5].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(word.split("=") for word in words[6:])
        found.append((words[0], words[1:5], sizes))
    return found


def sized(w, l):
    return [device for device in devices() if device[2]["w"] == w and device[2]["l"] == l]


def test_every_column_has_two_tied_dummies():
    for w, l, used in (("1", "6", 16), ("1", "13.2", 16), ("0.74", "20", 1)):
        group = sized(w, l)
        dummies = [name for name, pins, _ in group if pins == ["vss"] * 4]
        assert len(dummies) == 2, (w, l)
        assert len(group) == used + 2, (w, l)


def test_every_transistor_has_junctions():
    assert len(devices()) > 50
    for name, _, sizes in devices():
        assert {"ad", "as", "pd", "ps"} <= sizes.keys(), name
