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


# the offset bench repeats the column's clock gate, precharge chain, precharge devices and clamps by hand
OFFSET_BENCH = ROOT / "benches" / "offset.sp"
COPIED = ["xclkbp", "xclkbpen", "xclkbn", "xclkbnen", "xclkip", "xclkin", "xenbp", "xenbn", "xrampon", "xramp0",
          "xramp1", "xrampreset", "xpchup", "xpchdn", "xprebl", "xprerbl", "xclampbl", "xclamprbl"]


def device_sizes(text):
    """{name: (model, sizes)} of the transistor lines of a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sky130_fd_pr__"):
            found[words[0]] = (words[5], dict(word.split("=") for word in words[6:]))
    return found


def test_offset_bench_keeps_the_column_devices():
    column = device_sizes(NETLIST.read_text())
    bench = device_sizes(OFFSET_BENCH.read_text())
    for name in COPIED:
        assert bench[name] == column[name], name


def test_a_resized_copy_in_the_offset_bench_is_seen():
    text = OFFSET_BENCH.read_text().replace("xprebl bl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1",
                                            "xprebl bl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5")
    assert text != OFFSET_BENCH.read_text()
    assert device_sizes(text)["xprebl"] != device_sizes(NETLIST.read_text())["xprebl"]
