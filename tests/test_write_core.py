import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import write_core  # noqa: E402
from pattern import PatternError, read_pattern  # noqa: E402

CASES = ROOT / "tests" / "cases"
DRIVER_PORTS = ["sel", "rowclk", "rowclkb", "en", "vwl", "wl", "vdda", "vss"]
CLOCK_PORTS = ["clk", "en", "rowclk", "rowclkb", "vdda", "vss"]


def write(tmp_path, text):
    path = tmp_path / "pattern.hex"
    path.write_text(text)
    return path


def column_sources(netlist, column):
    line = next(line for line in netlist.splitlines() if line.startswith(f"xcol{column} "))
    words = line.split()
    return words[3 + 16 + 1:3 + 16 + 1 + 16]


def test_checkerboard_reads_as_written():
    words = read_pattern(CASES / "checkerboard.hex")
    assert words == [0xAAAA, 0x5555] * 8


def test_unique_words_differ():
    words = read_pattern(CASES / "unique.hex")
    assert len(set(words)) == 16


def test_programmed_cells_tie_to_vss():
    words = [0] * 16
    words[3] = 1 << 5
    netlist = write_core.core_netlist(words)
    sources = column_sources(netlist, 5)
    assert sources[3] == "vss"
    assert sources.count("vss") == 1
    assert all(source != "vss" for source in column_sources(netlist, 4))


def test_bit_order_is_column_order():
    words = [0x8000] + [0] * 15
    netlist = write_core.core_netlist(words)
    assert column_sources(netlist, 15)[0] == "vss"
    assert column_sources(netlist, 0)[0] != "vss"


def test_weak_cell_replaces_its_tie(tmp_path):
    pattern = write(tmp_path, "FFFF\n" * 16)
    output = tmp_path / "core.spice"
    assert write_core.main([str(pattern), str(output), "--weak", "2", "7"]) == 0
    netlist = output.read_text()
    assert column_sources(netlist, 7)[2] != "vss"
    assert "xweak_r2_c7 bl7 wl2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 " in netlist


def test_several_weak_cells_keep_their_widths(tmp_path):
    output = tmp_path / "core.spice"
    arguments = ["--weak", "1", "0", "0.5", "--weak", "13", "12", "0.6"]
    assert write_core.main([str(CASES / "unique.hex"), str(output), *arguments]) == 0
    netlist = output.read_text()
    assert column_sources(netlist, 0)[1] != "vss"
    assert column_sources(netlist, 12)[13] != "vss"
    assert column_sources(netlist, 12)[10] == "vss"
    devices = [line for line in netlist.splitlines() if line.startswith("xweak")]
    assert len(devices) == 2
    assert "xweak_r1_c0 bl0 wl1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58" in devices
    assert "xweak_r13_c12 bl12 wl13 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78" in devices


@pytest.mark.parametrize("weak", [["2", "7", "1.2"], ["2", "7", "0.3"], ["2", "7", "wide"], ["2"], ["2", "7", "0.5", "1"],
                                  ["2", "x"]])
def test_malformed_weak_cell_is_refused(tmp_path, capsys, weak):
    pattern = write(tmp_path, "FFFF\n" * 16)
    output = tmp_path / "core.spice"
    assert write_core.main([str(pattern), str(output), "--weak", *weak]) == 1
    assert "--weak" in capsys.readouterr().err
    assert not output.exists()


def test_weak_cell_given_twice_is_refused(tmp_path, capsys):
    pattern = write(tmp_path, "FFFF\n" * 16)
    output = tmp_path / "core.spice"
    assert write_core.main([str(pattern), str(output), "--weak", "2", "7", "--weak", "2", "7", "0.6"]) == 1
    assert "twice" in capsys.readouterr().err
    assert not output.exists()


def test_weak_cell_must_be_programmed(tmp_path, capsys):
    pattern = write(tmp_path, "0000\n" * 16)
    output = tmp_path / "core.spice"
    assert write_core.main([str(pattern), str(output), "--weak", "0", "0"]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text, line", [
    ("AAAA\n" * 15, 15),
    ("AAAA\n" * 17, 17),
    ("AAAA\n" * 4 + "AAGA\n" + "AAAA\n" * 11, 5),
    ("AAAA\n" * 2 + "1AAAA\n" + "AAAA\n" * 13, 3),
    ("AAAA\n" * 2 + "AAA\n" + "AAAA\n" * 13, 3),
])
def test_malformed_pattern_names_its_line(tmp_path, capsys, text, line):
    pattern = write(tmp_path, text)
    output = tmp_path / "core.spice"
    assert write_core.main([str(pattern), str(output)]) == 1
    assert f"pattern.hex:{line}:" in capsys.readouterr().err
    assert not output.exists()


def test_missing_pattern_is_refused(tmp_path, capsys):
    output = tmp_path / "core.spice"
    assert write_core.main([str(tmp_path / "absent.hex"), str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_reader_raises_on_garbage(tmp_path):
    with pytest.raises(PatternError):
        read_pattern(write(tmp_path, "hello\n"))


def subckt_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise ValueError(f"cells/{cell}.spice defines no subckt {cell}")
    return match[1].split()


def instances(netlist, cell):
    """{name: nets} of the instances of cell."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == cell:
            found[words[0]] = words[1:-1]
    return found


@pytest.fixture
def netlist():
    return write_core.core_netlist([0x5555, 0xAAAA] * 8)


def test_cell_ports_as_wired():
    assert subckt_ports("wl_driver") == DRIVER_PORTS
    assert subckt_ports("row_clock") == CLOCK_PORTS


def test_one_row_clock_from_clk_and_en(netlist):
    clocks = instances(netlist, "row_clock")
    assert list(clocks.values()) == [["clk", "en", "rowclk", "rowclkb", "vdda", "vss"]]


def test_every_row_and_the_margin_row_on_the_row_clock(netlist):
    drivers = instances(netlist, "wl_driver")
    expected = {f"xrow{row}": [f"sel{row}", "rowclk", "rowclkb", "en", "vwl", f"wl{row}", "vdda", "vss"]
                for row in range(16)}
    expected["xmarginrow"] = ["margin", "rowclk", "rowclkb", "en", "vwl", "mwl", "vdda", "vss"]
    assert drivers == expected


def test_row_clock_lines_carry_wire(netlist):
    for net in ("rowclk", "rowclkb", "vwl"):
        assert re.search(rf"(?m)^cwire{net} {net} vss \S+f$", netlist), net


def test_a_swapped_clock_pair_is_seen(netlist):
    swapped = netlist.replace("xrow3 sel3 rowclk rowclkb", "xrow3 sel3 rowclkb rowclk")
    assert instances(swapped, "wl_driver")["xrow3"][1:3] == ["rowclkb", "rowclk"]
    assert instances(swapped, "wl_driver") != instances(netlist, "wl_driver")

