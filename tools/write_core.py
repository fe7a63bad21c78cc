"""Writes the array level rom_core from a pattern file. Each programmed cell gets its source tie to vss."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern import BITS, WORDS, PatternError, bit, read_pattern  # noqa: E402

ROWS = range(WORDS)
COLUMNS = range(BITS)
WEAK_CELL = "sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58"


def source_net(words, row, column, weak):
    if bit(words[row], column) and (row, column) != weak:
        return "vss"
    return f"open_r{row}_c{column}"


def core_netlist(words, weak=None):
    rows = " ".join(f"sel{row}" for row in ROWS)
    outputs = " ".join(f"dout{column}" for column in COLUMNS)
    wordlines = " ".join(f"wl{row}" for row in ROWS)
    lines = [
        f"* written by tools/write_core.py, pattern {' '.join(f'{word:04X}' for word in words)}",
        f".subckt rom_core ibias en boost clk margin {rows} {outputs} vdda vss",
        "xbias ibias isw irep vbd en vdda vss bias",
        "xswing ibias isw en boost vbp vrep vrep vdda vss swing_ctrl",
        "xlevel ibias irep en vwl push push vdda vss wl_level",
        "",
    ]
    for row in ROWS:
        lines.append(f"xrow{row} sel{row} vwl wl{row} vdda vss wl_driver")
        lines.append(f"cwirewl{row} wl{row} vss 25f")
    lines += ["xmarginrow margin vwl mwl vdda vss wl_driver", "cwiremwl mwl vss 25f", "cwirevwl vwl vss 40f", "cwirevbp vbp vss 30f", "cwirevbd vbd vss 30f", ""]
    for column in COLUMNS:
        sources = " ".join(source_net(words, row, column, weak) for row in ROWS)
        lines.append(f"xcol{column} bl{column} rbl{column} {wordlines} mwl {sources} clk en ibias vbp vbd dout{column} vdda vss rom_column")
    if weak:
        row, column = weak
        lines.append(f"xweak bl{column} wl{row} vss vss {WEAK_CELL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="pattern file, 16 words of four hexadecimal digits")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--weak", nargs=2, type=int, metavar=("ROW", "COLUMN"),
                        help="draw this programmed cell at half width, for the margin read")
    options = parser.parse_args(argv)
    try:
        words = read_pattern(options.pattern)
    except PatternError as error:
        print(f"write_core: {error}", file=sys.stderr)
        return 1
    weak = tuple(options.weak) if options.weak else None
    if weak:
        row, column = weak
        if row not in ROWS or column not in COLUMNS or not bit(words[row], column):
            print(f"write_core: --weak {row} {column} is not a programmed cell of {options.pattern}", file=sys.stderr)
            return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(core_netlist(words, weak))
    return 0


if __name__ == "__main__":
    sys.exit(main())
