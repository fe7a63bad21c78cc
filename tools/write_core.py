"""Writes the array level rom_core from a pattern file. Each programmed cell gets its source tie to vss.

The bitlines are drawn in rom_column and come with its extraction; the lines across the array (wordlines,
bias lines) are not drawn and carry estimated wire loads here."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern import BITS, WORDS, PatternError, bit, read_pattern  # noqa: E402

ROWS = range(WORDS)
COLUMNS = range(BITS)
CELL_WIDTH = 1.0
CELL_LENGTH = 6
HALF_WIDTH = 0.5
# A wordline crosses 16 columns at the drawn pitch of 92 um, and each column's extraction covers only the
# 17 um over its cell and reference devices: the 15 gaps between them leave about 1.1 mm of metal1 0.23 um
# wide, about 98 fF by the kit's Magic coefficients (25.8 aF/um2 of area, 40.6 aF/um at each edge).
WORDLINE_WIRE = "100f"
# The lines that run along the rows reach into each drawn column only as far as its port tracks do, and the
# gaps between columns are left at the same 87 aF/um: VBP 30 um a gap (40 fF), VBD 61 um (80 fF), the master
# bias line 4 um (10 fF), CLK 48 um (60 fF) and EN 11 um (15 fF), for 15 gaps.
LINE_WIRES = {"vbp": "40f", "vbd": "80f", "ibias": "10f", "clk": "60f", "en": "15f"}
# The rail keeps its 40 fF. The row clock's two lines run from their block along the 17 drivers at the row
# pitch of 1.8 um, about 50 um each at the same 87 aF/um.
DRIVER_WIRES = {"vwl": "40f", "rowclk": "5f", "rowclkb": "5f"}


def weak_cell(width):
    """A programmed cell drawn narrower than the cell, as a device line without its name and nets."""
    return (f"sky130_fd_pr__nfet_01v8 w={width:g} l={CELL_LENGTH} ad={0.29 * width:.4g} as={0.29 * width:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def source_net(words, row, column, weak):
    if bit(words[row], column) and (row, column) not in weak:
        return "vss"
    return f"open_r{row}_c{column}"


def core_netlist(words, weak=None):
    """weak maps (row, column) of programmed cells to the width they are drawn at instead of the cell's."""
    weak = dict(weak or {})
    rows = " ".join(f"sel{row}" for row in ROWS)
    outputs = " ".join(f"dout{column}" for column in COLUMNS)
    wordlines = " ".join(f"wl{row}" for row in ROWS)
    lines = [
        f"* written by tools/write_core.py, pattern {' '.join(f'{word:04X}' for word in words)}",
        f".subckt rom_core ibias en boost clk margin {rows} {outputs} vdda vss",
        "xbias ibias isw irep vbd en vdda vss bias",
        "xswing ibias isw en boost vbp vrep vrep vdda vss swing_ctrl",
        "xlevel ibias irep en vwl push push vdda vss wl_level",
        "xrowclock clk en rowclk rowclkb vdda vss row_clock",
        "",
    ]
    for row in ROWS:
        lines.append(f"xrow{row} sel{row} rowclk rowclkb en vwl wl{row} vdda vss wl_driver")
        lines.append(f"cwirewl{row} wl{row} vss {WORDLINE_WIRE}")
    lines += ["xmarginrow margin rowclk rowclkb en vwl mwl vdda vss wl_driver", f"cwiremwl mwl vss {WORDLINE_WIRE}"]
    lines += [f"cwire{net} {net} vss {value}" for net, value in DRIVER_WIRES.items()]
    lines += [f"cwire{net} {net} vss {value}" for net, value in LINE_WIRES.items()] + [""]
    for column in COLUMNS:
        sources = " ".join(source_net(words, row, column, weak) for row in ROWS)
        lines.append(f"xcol{column} bl{column} rbl{column} {wordlines} mwl {sources} clk en ibias vbp vbd dout{column} vdda vss rom_column")
    for (row, column), width in sorted(weak.items()):
        lines.append(f"xweak_r{row}_c{column} bl{column} wl{row} vss vss {weak_cell(width)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def parse_weak(entry):
    """((row, column), width) of one --weak ROW COLUMN [WIDTH]."""
    if len(entry) not in (2, 3):
        raise ValueError("takes ROW COLUMN and an optional WIDTH")
    try:
        row, column = int(entry[0]), int(entry[1])
    except ValueError:
        raise ValueError("ROW and COLUMN are whole numbers") from None
    width = HALF_WIDTH * CELL_WIDTH
    if len(entry) == 3:
        try:
            width = float(entry[2])
        except ValueError:
            raise ValueError(f"WIDTH {entry[2]} is not a number") from None
        if not 0.42 <= width < CELL_WIDTH:
            raise ValueError(f"WIDTH {entry[2]} is outside 0.42 um, the least nfet width, to {CELL_WIDTH:g} um")
    return (row, column), width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="pattern file, 16 words of four hexadecimal digits")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--weak", nargs="+", action="append", default=[], metavar="ROW COLUMN [WIDTH]",
                        help="draw this programmed cell narrower, for the margin read: at WIDTH um, the cell being "
                             f"{CELL_WIDTH:g} um wide, or at half width without WIDTH; may be given for several cells")
    options = parser.parse_args(argv)
    try:
        words = read_pattern(options.pattern)
    except PatternError as error:
        print(f"write_core: {error}", file=sys.stderr)
        return 1
    weak = {}
    for entry in options.weak:
        try:
            cell, width = parse_weak(entry)
        except ValueError as error:
            print(f"write_core: --weak {' '.join(entry)}: {error}", file=sys.stderr)
            return 1
        row, column = cell
        if row not in ROWS or column not in COLUMNS or not bit(words[row], column):
            print(f"write_core: --weak {row} {column} is not a programmed cell of {options.pattern}", file=sys.stderr)
            return 1
        if cell in weak:
            print(f"write_core: --weak {row} {column} is given twice", file=sys.stderr)
            return 1
        weak[cell] = width
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(core_netlist(words, weak))
    return 0


if __name__ == "__main__":
    sys.exit(main())
