"""The whole-circuit decks keep their step limit below the sequencer's output delay.

d_cosim truncates an analog step when Icarus gives an output more than its delay before the
step's end; a retry of that step that fails lands before the clock edge that Icarus has already
run, and the shim stops with 'time reversal'. With every step shorter than the delay no step is
ever truncated for an output.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SHARED = BENCHES / "whole_circuit.inc"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def cosim_delay(text):
    lines = [line for line in text.splitlines() if " d_cosim " in line and line.startswith(".model")]
    if len(lines) != 1:
        raise ValueError(f"expected one d_cosim model, found {len(lines)}")
    match = re.search(r"\bdelay=(\S+)", lines[0])
    if not match:
        raise ValueError("the d_cosim model sets no delay")
    return spice_number(match.group(1))


def step_limit(text):
    lines = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    if len(lines) != 1:
        raise ValueError(f"expected one tran line, found {len(lines)}")
    words = lines[0]
    if len(words) < 5:
        raise ValueError(f"tran line without a step limit: {' '.join(words)}")
    return spice_number(words[4])


def whole_circuit_decks():
    decks = [p for p in sorted(BENCHES.glob("*.sp"))
             if any(line.startswith(".include") and line.rstrip().endswith("/whole_circuit.inc")
                    for line in p.read_text().splitlines())]
    assert decks, "no deck includes whole_circuit.inc"
    return decks


def test_spice_numbers():
    assert spice_number("2n") == pytest.approx(2e-9)
    assert spice_number("3ns") == pytest.approx(3e-9)
    assert spice_number("23u") == pytest.approx(23e-6)
    assert spice_number("1e-9") == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        spice_number("2 nano")


@pytest.mark.parametrize("deck", whole_circuit_decks(), ids=lambda p: p.name)
def test_step_limit_below_output_delay(deck):
    assert step_limit(deck.read_text()) < cosim_delay(SHARED.read_text())


def test_delay_and_limit_read_as_written():
    model = '.model seq d_cosim simulation="ivlng" sim_args=["x.vvp"] delay=3n\n'
    assert cosim_delay(model) == pytest.approx(3e-9)
    assert step_limit("tran 10n 23u 0 2n\n") == pytest.approx(2e-9)
    # a step limit above the delay reads as larger, so the deck check fails on it
    assert step_limit("tran 10n 23u 0 5n\n") > cosim_delay(model)


def test_missing_parts_fail():
    with pytest.raises(ValueError):
        cosim_delay('.model seq d_cosim simulation="ivlng"\n')
    with pytest.raises(ValueError):
        cosim_delay("* no model here\n")
    with pytest.raises(ValueError):
        step_limit("tran 10n 23u\n")
    with pytest.raises(ValueError):
        step_limit("* no transient\n")
