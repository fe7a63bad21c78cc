import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
import wilrom_model as model  # noqa: E402


def test_differential_by_hand():
    # 10 nA for 400 ns into 40 fF
    assert model.differential(20e-9, 10e-9, 400e-9, 40e-15) == pytest.approx(0.100)
    assert model.zero_differential(10e-9, 400e-9, 40e-15) == pytest.approx(0.100)


def test_ber_at_seven_sigmas():
    offset, noise = 5e-3, 1e-3
    assert 10 ** model.ber_log10(3 * offset + 7 * noise, offset, noise) == pytest.approx(1.28e-12, rel=0.01)


def test_far_tail_stays_finite():
    found = model.ber_log10(0.140, 9.49e-3, 0.7e-3)
    assert math.isfinite(found) and found < -1000


def test_margin_trip_by_hand():
    # threshold 3 x 5 mV x 40 fF / 400 ns = 1.5 nA, on 10 + 5 nA of margin reference
    assert model.margin_trip(20e-9, 10e-9, 5e-9, 400e-9, 40e-15, 5e-3) == pytest.approx(0.825)


def test_margin_flag_at_one_sigma():
    # 50 mV of margin differential against 30 mV of offset and 40 mV of noise is one sigma
    arguments = (20e-9, 10e-9, 5e-9, 400e-9, 40e-15, 0, 0, 0, 0, 30e-3, 40e-3)
    assert 10 ** model.margin_flag_log10(*arguments, programmed_cells=1) == pytest.approx(0.158655, rel=1e-4)
    assert model.margin_flag_log10(*arguments, programmed_cells=128) == 0.0


def test_worst_error_in_both_orders():
    assert model.worst_error_pct([(0.110, 0.100), (0.095, 0.100)]) == pytest.approx(10)
    assert model.worst_error_pct([(0.095, 0.100), (0.110, 0.100)]) == pytest.approx(10)
    with pytest.raises(ValueError):
        model.worst_error_pct([])
    with pytest.raises(ValueError):
        model.error_pct(0.1, 0.0)


def column_rows(first, second):
    rows = {f"{kind}_r{row}_mv": 200.0 for row in range(run_model.ROWS) for kind in ("one", "zero")}
    rows["one_r0_mv"], rows["one_r15_mv"] = first, second
    rows["zero_r3_mv"], rows["zero_r9_mv"] = second - 5, first - 5
    return rows


def test_column_worst_in_both_orders():
    assert run_model.column_worst(column_rows(150.0, 140.0)) == pytest.approx((0.140, 0.135))
    assert run_model.column_worst(column_rows(140.0, 150.0)) == pytest.approx((0.140, 0.135))


def test_figures_parse():
    text = "No. of Data Rows : 1\ncell_na = 1.8046e+01\nac1.bitline_ff = 3.12e+01\n"
    assert run_model.parse_figures(text, ["cell_na", "bitline_ff"]) == {"cell_na": 18.046, "bitline_ff": 31.2}


@pytest.mark.parametrize("text", ["ref_na = 9.1\n", "cell_na = failed\n", "cell_na = nan\n", "cell_na 18.0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(run_model.BenchError):
        run_model.parse_figures(text, ["cell_na"])


def test_ngspice_errors_found():
    assert run_model.ngspice_errors("Error: no such vector one_r0\n")
    assert run_model.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert run_model.ngspice_errors("meas tran one_r0 find one at=4.998u failed!\n")
    assert not run_model.ngspice_errors("bit_errors = 0.0\nNote: Starting dynamic gmin stepping\n")


def test_deck_body_leaves_supply_to_header(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param vdd=1.8 bitline_drop=0.2\n.param vddd=1.8\nr1 a 0 1k\n.end\n")
    assert run_model.deck_body(deck, {"vdd", "vddd"}).split("\n") == [".param bitline_drop=0.2", "r1 a 0 1k"]


def test_deck_body_reads_root_as_the_project(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include $ROOT/cells/bias.spice\n.end\n")
    assert run_model.deck_body(deck, set()) == f".include {run_model.ROOT}/cells/bias.spice"


def test_wiring_cap_takes_pieces(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("C0 bl vss 1e-15\nC1 bl__2 vdda 2f\nC2 blx vss 5f\nC3 rbl bl 0.5f\nX1 bl wl s vss nfet\n")
    assert run_model.wiring_cap(netlist, "bl") == pytest.approx(3.5e-15)


def test_mismatch_header_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    assert ".param MC_MM_SWITCH=1" in run_model.mismatch_header(header, tmp_path).read_text()
    header.write_text(".temp 27\n")
    with pytest.raises(run_model.BenchError):
        run_model.mismatch_header(header, tmp_path)


def test_sample_header_takes_the_seed_and_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 method=gear\n.temp 27\n")
    text = run_model.sample_header(header, tmp_path, 17).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17 method=gear" in text
    assert "seed=1 " not in text


@pytest.mark.parametrize("text", [".param MC_MM_SWITCH=0\n.option method=gear\n",
                                  ".param MC_MM_SWITCH=0\n.option seed=1\n.option seed=2\n",
                                  ".option seed=1 method=gear\n"])
def test_sample_header_needs_one_seed_and_its_switch(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(run_model.BenchError):
        run_model.sample_header(header, tmp_path, 3)


def test_offset_sigma_with_n_less_one():
    # the sign-off's sigma of 30 samples divides by 29: two samples of -1 and 1 give sqrt(2), not 1
    assert model.offset_sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert model.offset_sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(math.sqrt(20 / 3), rel=1e-12)
    assert model.offset_sigma([-3.0, 3.0]) == model.offset_sigma([3.0, -3.0])


@pytest.mark.parametrize("offsets", [[], [4.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_offset_sigma_refuses_too_few_or_garbled(offsets):
    with pytest.raises(ValueError):
        model.offset_sigma(offsets)


def test_runner_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model/run_model.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


# the block benches repeat the column's device sizes, so a resized cell or reference must be resized there too
DEVICE = re.compile(r"^(x\w+?)\d*\s.*\bsky130_fd_pr__nfet_01v8\s+w=(\S+)\s+l=(\S+)", re.MULTILINE)


def geometry(path, prefixes):
    found = {}
    for name, width, length in DEVICE.findall(path.read_text()):
        for prefix, role in prefixes.items():
            if name == prefix:
                found.setdefault(role, set()).add((float(width), float(length)))
    return found


COLUMN_ROLES = {"xcell": "cell", "xref": "reference", "xmar": "margin"}
BENCH_ROLES = {"xcell": "cell", "xref": "reference", "xmargin": "margin"}


def test_column_geometry_is_read():
    column = geometry(ROOT / "cells" / "rom_column.spice", COLUMN_ROLES)
    assert column == {"cell": {(1.0, 6.0)}, "reference": {(1.0, 13.2)}, "margin": {(0.74, 20.0)}}


@pytest.mark.parametrize("deck", ["cell_current.sp", "cell_mismatch.sp"])
def test_block_benches_keep_the_column_geometry(deck):
    column = geometry(ROOT / "cells" / "rom_column.spice", COLUMN_ROLES)
    assert geometry(ROOT / "model" / deck, BENCH_ROLES) == column


def test_a_resized_reference_is_seen(tmp_path):
    text = (ROOT / "model" / "cell_current.sp").read_text().replace("w=1 l=13.2", "w=1 l=6")
    copy = tmp_path / "cell_current.sp"
    copy.write_text(text)
    column = geometry(ROOT / "cells" / "rom_column.spice", COLUMN_ROLES)
    assert geometry(copy, BENCH_ROLES) != column
