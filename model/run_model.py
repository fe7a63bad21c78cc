#!/usr/bin/env python3
"""The model bench: runs the block benches and the column bench at one corner and prints the model's figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wilrom_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16

# CLK falls 500 to 505 ns into the cycle and the precharge lets go a few ns later; the column bench reads
# the pair 2 ns before the next rising edge, at 998 ns
EVAL_TIME = 490e-9

# sigma_offset is the offset row's: its bench run here as the sign-off runs the row's samples at this corner,
# the kit's mismatch on and seeds 1 to 30
OFFSET_SEEDS = range(1, 31)
# samples run four at a time, each one ngspice on one thread in a folder of its own; 30 samples take about
# 11 CPU minutes at tt
OFFSET_WORKERS = 4

# sigma(VWL), the plan's budget of 2.5 mV; the wordline_level_sigma row holds the design to 1.9 mV
WORDLINE_SIGMA = 2.5e-3

PROGRAMMED_CELLS = 128

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FIGURE = re.compile(r"^\s*(?:\w+\.)*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                           r"timestep too small|unable to open input file|^undefined parameter|"
                           r"too (few|many) parameters for subcircuit|\bfailed!?\s*$", re.I | re.M)


class BenchError(RuntimeError):
    pass


def parse_figures(text, names, bench="bench"):
    """{name: float} for each of names, from the lines 'name = number'. A missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{bench}: no line '{name} = number'")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{bench}: '{name} = {found[name]}' is not a number") from None
        if values[name] != values[name]:
            raise BenchError(f"{bench}: {name} is nan")
    return values


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def header_params(header):
    return {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}


def deck_body(path, dropped):
    """The deck less its title and .end, and less its own defaults of the parameters that the header sets, with
    $ROOT read as the project's root as the sign-off reads it. A cell that the deck includes again after
    write_deck's own includes is a redefinition, which ngspice ignores."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".param"):
            pairs = [pair for pair in re.findall(r"(\w+\s*=\s*\S+)", line[6:])
                     if pair.split("=")[0].strip().lower() not in dropped]
            if not pairs:
                continue
            line = ".param " + " ".join(pairs)
        kept.append(line)
    return "\n".join(kept)


def schematic_cells(defined):
    """.include lines for the project's schematic cells that the netlist does not define."""
    lines = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = re.search(r"(?im)^\.subckt\s+(\S+)", path.read_text())[1].lower()
        if name not in defined:
            lines.append(f'.include "{path}"')
    return lines


def write_deck(folder, name, source, header, netlist=None, standard_cells=False):
    header_text = Path(header).read_text()
    includes = [f'.include "{header}"']
    defined = set()
    if netlist:
        includes.append(f'.include "{netlist}"')
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    includes += schematic_cells(defined)
    if standard_cells:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk or not Path(pdk, STANDARD_CELLS).exists():
            raise BenchError(f"the kit's standard cells are not at $PDK_ROOT/{STANDARD_CELLS}")
        includes.append(f'.include "{Path(pdk, STANDARD_CELLS)}"')
    title = Path(source).read_text().splitlines()[0]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, deck_body(source, header_params(header_text)), ".end", ""]))
    return deck


def mismatch_text(header):
    text = Path(header).read_text()
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BenchError(f"{header} sets MC_MM_SWITCH=0 {count} times, not once")
    return switched


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch switched on; the header's fixed seed stays."""
    path = Path(folder) / "header_mismatch.spice"
    path.write_text(mismatch_text(header))
    return path


def sample_header(header, folder, seed):
    """The corner's header with the kit's mismatch on and the seed of one sample, as the sign-off writes it."""
    text, count = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", mismatch_text(header))
    if count != 1:
        raise BenchError(f"{header} sets the seed {count} times, not once")
    path = Path(folder) / "header_sample.spice"
    path.write_text(text)
    return path


def offset_samples(folder, header):
    """offset_mv of the offset bench for each seed of OFFSET_SEEDS, OFFSET_WORKERS at a time."""
    waiting, running, offsets = list(OFFSET_SEEDS), [], []
    try:
        while waiting or running:
            while waiting and len(running) < OFFSET_WORKERS:
                seed = waiting.pop(0)
                sample = Path(folder) / f"offset_seed{seed}"
                sample.mkdir(exist_ok=True)
                deck = write_deck(sample, f"offset_seed{seed}", ROOT / "benches/offset.sp",
                                  sample_header(header, sample, seed), standard_cells=True)
                running.append(start(deck))
            offsets.append(finish(running.pop(0), ["offset_mv"])["offset_mv"])
    finally:
        for process, handle, _ in running:
            process.kill()
            process.wait()
            handle.close()
    return offsets


def start(deck):
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(run, names):
    process, handle, log = run
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    bench = log.stem
    if code != 0:
        raise BenchError(f"{bench}: ngspice exited with {code}; see {log}")
    if errors := ngspice_errors(text):
        raise BenchError(f"{bench}: {errors[0]}; see {log}")
    return parse_figures(text, names, bench)


def wiring_cap(netlist, net):
    """Sum of the netlist's capacitors on net and on its pieces (net__*)."""
    total = 0.0
    for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", Path(netlist).read_text()):
        if any(node.lower() == net or node.lower().startswith(net + "__") for node in (first, second)):
            total += spice_number(value)
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)\w*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    return float(match[1]) * scale[match[2]]


def column_worst(rows):
    """The column's smallest 1 and smallest 0 over the rows, in volts.

    The model's currents are those of a settled bias, and so are the column's last rows. Its first rows are
    read while IBIAS and the wordline level still settle from wake, and come out larger.
    """
    one = min(rows[f"one_r{row}_mv"] for row in range(ROWS)) * 1e-3
    zero = min(rows[f"zero_r{row}_mv"] for row in range(ROWS)) * 1e-3
    return one, zero


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; the bench runs under signoff")
    return value


def figure(source, name, value):
    print(f"# {source}")
    print(f"{name} = {value:.6g}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    here = ROOT / "model"

    # the column first, since it takes longest; the block benches run one at a time beside it
    column = start(write_deck(folder, "column", ROOT / "benches/column.sp", header, netlist, standard_cells=True))
    row_names = [f"{kind}_r{row}_mv" for row in range(ROWS) for kind in ("one", "zero")]
    try:
        currents = finish(start(write_deck(folder, "cell_current", here / "cell_current.sp", header)),
                          ["cell_na", "ref_na", "margin_na", "wordline_mv", "ibias_share_pct", "cell_slope"])
        spread = finish(start(write_deck(folder, "cell_mismatch", here / "cell_mismatch.sp", mismatch_header(header, folder))),
                        ["cell_sigma_pct", "reference_sigma_pct", "margin_sigma_pct"])
        noise = finish(start(write_deck(folder, "comparator_noise", here / "comparator_noise.sp", header)),
                       ["noise_uv", "master_gain"])
        caps = finish(start(write_deck(folder, "bitline_cap", here / "bitline_cap.sp", header, netlist)),
                      ["bitline_ff", "reference_ff"])
        offset_bench = model.offset_sigma(offset_samples(folder, header)) * 1e-3
        rows = finish(column, row_names + ["differential_mv", "bit_errors"])
    finally:
        if column[0].poll() is None:
            column[0].kill()
            column[0].wait()

    cell, reference, margin = (currents[name] * 1e-9 for name in ("cell_na", "ref_na", "margin_na"))
    bitline_cap, reference_cap = caps["bitline_ff"] * 1e-15, caps["reference_ff"] * 1e-15
    noise_sigma = noise["noise_uv"] * 1e-6
    offset = offset_bench  # sigma_offset, the offset row's figure at this corner

    one = model.differential(cell, reference, EVAL_TIME, bitline_cap)
    zero = model.zero_differential(reference, EVAL_TIME, reference_cap)
    worst_one, worst_zero = column_worst(rows)
    error = model.worst_error_pct([(one, worst_one), (zero, worst_zero)])
    every_row = model.worst_error_pct([(one, rows[f"one_r{row}_mv"] * 1e-3) for row in range(ROWS)]
                                      + [(zero, rows[f"zero_r{row}_mv"] * 1e-3) for row in range(ROWS)])
    ber = model.ber_log10(min(one, zero), offset, noise_sigma)
    trip = model.margin_trip(cell, reference, margin, EVAL_TIME, bitline_cap, offset)
    flagged = model.margin_flag_log10(cell, reference, margin, EVAL_TIME, bitline_cap,
                                      spread["cell_sigma_pct"] / 100, spread["reference_sigma_pct"] / 100,
                                      spread["margin_sigma_pct"] / 100, WORDLINE_SIGMA * currents["cell_slope"],
                                      offset, noise_sigma, PROGRAMMED_CELLS)

    schematic = "schematic: cell-current bench, one cell, reference and margin device at the corner's wordline level"
    figure(schematic, "cell_na", currents["cell_na"])
    figure(schematic, "reference_na", currents["ref_na"])
    figure(schematic, "margin_na", currents["margin_na"])
    figure(schematic, "wordline_mv", currents["wordline_mv"])
    figure(schematic + ", the shunt's share of IBIAS", "ibias_shunt_pct", currents["ibias_share_pct"])
    mismatch = "schematic: 100 devices of each in one fixed-seed mismatch operating point"
    figure(mismatch, "cell_sigma_pct", spread["cell_sigma_pct"])
    figure(mismatch, "reference_sigma_pct", spread["reference_sigma_pct"])
    figure(mismatch, "margin_sigma_pct", spread["margin_sigma_pct"])
    extracted = "extracted layout: capacitance at the evaluation bias, by .ac at 1 MHz, wiring and devices"
    figure(extracted, "bitline_ff", caps["bitline_ff"])
    figure(extracted, "reference_bitline_ff", caps["reference_ff"])
    figure("extracted layout: the netlist's capacitors on bl alone", "bitline_wiring_ff", wiring_cap(netlist, "bl") * 1e15)
    figure("model parameter: evaluation time, CLK low less the precharge release", "eval_ns", EVAL_TIME * 1e9)
    figure("model: (I_cell - I_ref) t_eval / C_BL, a 1", "model_one_mv", one * 1e3)
    figure("model: I_ref t_eval / C_RBL, a 0", "model_zero_mv", zero * 1e3)
    column_text = "extracted layout: column bench on the drawn column"
    figure(column_text + ", smallest 1 over the rows", "column_one_mv", worst_one * 1e3)
    figure(column_text + ", smallest 0 over the rows", "column_zero_mv", worst_zero * 1e3)
    figure(column_text + ", worst bit", "column_differential_mv", rows["differential_mv"])
    figure(column_text, "column_bit_errors", rows["bit_errors"])
    figure("model against the extracted column: its 1 and its 0 against the column's smallest of each, the worse",
           "differential_error_pct", error)
    figure("model against the extracted column, every row: the first rows are read before the bias settles from wake",
           "every_row_error_pct", every_row)
    figure("schematic: comparator noise in tracking, .noise from 1 Hz to 10 GHz, an estimate", "noise_uv", noise["noise_uv"])
    figure("schematic: offset bench, sigma of its 30 fixed-seed samples at this corner", "offset_bench_mv",
           offset_bench * 1e3)
    figure("model parameter: the offset sigma that the model takes", "offset_mv", offset * 1e3)
    figure("model parameter against the offset bench at this corner", "offset_error_pct",
           model.error_pct(offset, offset_bench))
    figure("model: Q((dV - 3 sigma_offset) / sigma_noise) at the worse of 1 and 0, an estimate since "
           "ngspice has no periodic noise analysis", "ber_log10", ber)
    figure("model: cell strength at which a margin read meets the 3-sigma offset threshold", "margin_trip", trip)
    figure("model: a margin read flags a nominal cell on a part of 128 programmed cells, union bound",
           "nominal_flag_log10", flagged)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
