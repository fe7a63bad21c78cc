"""Reads the sequencer's outputs from the VCD that ngspice's eprvcd wrote and scores the words against a pattern.

For a read it prints bit_errors, and first_word_us and last_word_us (from EN rising to the word on DATA with
VALID high) where those words came out. With --signature it also prints signature_errors, 0 when SIG at the
first falling CLK edge with DONE high is the CRC-16 of the pattern and 1 otherwise. With --wakes it scores word 0
of every wake in the trace, and with --complete also every word and the signature of the wakes named there,
while the other wakes, cut short by EN falling, are scored on the words they gave. With --weak it scores the
margin read of a pattern whose named programmed cells are drawn narrow: weak_flagged is 1 only when every one of
them reads 0, and nominal_errors counts the other bits that are wrong.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from pattern import BITS, WORDS, PatternError, read_pattern  # noqa: E402

NEEDED = ["en", "clk", "valid", *(f"addr{bit}" for bit in range(4)), *(f"data{bit}" for bit in range(BITS))]
SIGNATURE = ["clk", "done", *(f"sig{bit}" for bit in range(BITS))]
POLYNOMIAL = 0x1021


class TraceError(ValueError):
    pass


def parse_vcd(text):
    """{signal: [(time in s, value)]} of a VCD with one-bit signals, as eprvcd writes it."""
    scale, names, changes, now = None, {}, {}, None
    header = True
    lines = iter(text.splitlines())
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line:
            continue
        if header:
            words = line.split()
            if words[0] == "$timescale":
                while "$end" not in words:
                    words += next(lines).split()
                scale = _scale("".join(words[1:words.index("$end")]), number)
            elif words[0] == "$var":
                if len(words) < 6 or words[2] != "1":
                    raise TraceError(f"line {number}: only one-bit signals are read: {line}")
                names[words[3]] = words[4].lower()
            elif words[0] == "$enddefinitions":
                header, now = False, 0.0
                if scale is None:
                    raise TraceError("the VCD has no $timescale")
            continue
        if line.startswith("$"):
            continue
        if line[0] == "#":
            try:
                now = int(line[1:]) * scale
            except ValueError:
                raise TraceError(f"line {number}: bad time {line}") from None
        elif line[0] in "01xXzZ" and line[1:] in names and now is not None:
            changes.setdefault(names[line[1:]], []).append((now, line[0].lower()))
        else:
            raise TraceError(f"line {number}: cannot read {line!r}")
    if header:
        raise TraceError("the VCD ends inside its header")
    return changes


def _scale(text, number):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    digits = text.rstrip("munpfs")
    unit = text[len(digits):]
    if digits not in ("1", "10", "100") or unit not in units:
        raise TraceError(f"line {number}: bad $timescale {text}")
    return int(digits) * units[unit]


def read_words(changes):
    """[(EN rise time, [(time, address, data)])], a wake each: each word as it stood at a falling CLK edge with
    VALID high.

    The time of a word is when its address last changed, or VALID rose, before that edge. A data bit that is
    x or z stays in the word as None."""
    missing = [name for name in NEEDED if name not in changes]
    if missing:
        raise TraceError(f"the VCD lacks {', '.join(missing)}")
    events = sorted({time for name in NEEDED for time, _ in changes[name]})
    pointer = {name: 0 for name in NEEDED}
    state = {name: "x" for name in NEEDED}
    wakes, since = [], None
    for time in events:
        before = dict(state)
        for name in NEEDED:
            trace = changes[name]
            while pointer[name] < len(trace) and trace[pointer[name]][0] == time:
                state[name] = trace[pointer[name]][1]
                pointer[name] += 1
        if before["en"] != "1" and state["en"] == "1":
            wakes.append((time, []))
            since = None
        address_changed = any(before[f"addr{bit}"] != state[f"addr{bit}"] for bit in range(4))
        if state["valid"] == "1" and (before["valid"] != "1" or address_changed):
            since = time
        if before["clk"] == "1" and state["clk"] == "0" and state["valid"] == "1" and wakes:
            address = _value([state[f"addr{bit}"] for bit in range(4)])
            data = [None if state[f"data{bit}"] not in "01" else int(state[f"data{bit}"]) for bit in range(BITS)]
            words = wakes[-1][1]
            if not words or words[-1][0] != since:
                words.append((since, address, data))
    return wakes


def crc16(words, width=BITS):
    """CRC-16 with polynomial 0x1021 and initial value 0xFFFF, each word shifted in from its top bit, no final
    inversion."""
    crc = 0xFFFF
    for word in words:
        for position in reversed(range(width)):
            feedback = ((crc >> 15) ^ (word >> position)) & 1
            crc = (crc << 1) & 0xFFFF
            if feedback:
                crc ^= POLYNOMIAL
    return crc


def read_signature(changes):
    """SIG as it stood at the first falling CLK edge with DONE high; None when DONE never rose or a bit of SIG
    was x or z there."""
    return read_signatures(changes)[0]


def read_signatures(changes):
    """SIG at the first falling CLK edge with DONE high in each wake, in order, and at least one entry; a wake
    whose DONE never rose, or whose SIG had a bit x or z there, gives None."""
    names = SIGNATURE + ["en"]
    missing = [name for name in names if name not in changes]
    if missing:
        raise TraceError(f"the VCD lacks {', '.join(missing)}")
    state = {name: "x" for name in names}
    pointer = {name: 0 for name in names}
    signatures = []
    for time in sorted({time for name in names for time, _ in changes[name]}):
        before = dict(state)
        for name in names:
            trace = changes[name]
            while pointer[name] < len(trace) and trace[pointer[name]][0] == time:
                state[name] = trace[pointer[name]][1]
                pointer[name] += 1
        if before["en"] != "1" and state["en"] == "1":
            signatures.append(None)
            taken = False
        if before["clk"] == "1" and state["clk"] == "0" and state["done"] == "1" and signatures and not taken:
            signatures[-1] = _value([state[f"sig{bit}"] for bit in range(BITS)])
            taken = True
    return signatures or [None]


def _value(bits):
    if any(bit not in "01" for bit in bits):
        return None
    return sum(int(bit) << position for position, bit in enumerate(bits))


def score(words, pattern):
    """Wrong bits against the pattern. A word that is missing, out of order or unreadable counts all its bits."""
    errors, found = 0, {}
    for expected_address, (_, address, data) in enumerate(words[:WORDS]):
        if address != expected_address:
            continue
        found[address] = data
    for address in range(WORDS):
        data = found.get(address)
        if data is None:
            errors += BITS
            continue
        expected = pattern[address]
        errors += sum(bit is None or bit != (expected >> position) & 1 for position, bit in enumerate(data))
    return errors + BITS * max(0, len(words) - WORDS)


def wrong_bits(data, word, cells):
    return sum(data[column] is None or data[column] != (word >> column) & 1 for column in cells)


def score_wakes(wakes, pattern, complete, signatures):
    """bit_errors over every wake: all 16 words of a complete wake, the words that a cut-short wake gave in
    order. With signatures, signature_errors counts the complete wakes whose SIG is not the pattern's CRC-16."""
    errors, last = 0, []
    for number, (en_rise, words) in enumerate(wakes):
        if number in complete:
            errors += score(words, pattern)
            times = [time for time, address, _ in words if address == WORDS - 1]
            if times:
                last.append((times[0] - en_rise) * 1e6)
            continue
        for expected_address, (_, address, data) in enumerate(words[:WORDS]):
            errors += BITS if address != expected_address else wrong_bits(data, pattern[address], range(BITS))
    print(f"bit_errors = {errors}")
    if len(last) == len(complete):
        print(f"last_word_us = {max(last):.4f}")
    if signatures is not None:
        expected = crc16(pattern)
        wrong = sum(number >= len(signatures) or signatures[number] != expected for number in complete)
        print(f"signature_errors = {wrong}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern")
    parser.add_argument("--vcd", default=None, help="default: wilrom_seq.vcd in $SIGNOFF_DIR")
    parser.add_argument("--wakes", type=int, default=1, help="wakes expected in the trace")
    parser.add_argument("--signature", action="store_true", help="score SIG against the CRC-16 of the pattern")
    parser.add_argument("--complete", nargs="+", type=int, default=[], metavar="WAKE",
                        help="with --wakes: wakes, counted from 0, that must give all 16 words and the signature")
    parser.add_argument("--weak", nargs=2, type=int, action="append", metavar=("ROW", "COLUMN"),
                        help="a cell drawn narrow, which the margin read must flag; may be given for several cells")
    options = parser.parse_args(argv)
    vcd = Path(options.vcd or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wilrom_seq.vcd")
    try:
        pattern = read_pattern(options.pattern)
        changes = parse_vcd(vcd.read_text())
        wakes = read_words(changes)
        signature = read_signature(changes) if options.signature else None
    except (OSError, PatternError, TraceError) as error:
        print(f"read_words: {vcd}: {error}", file=sys.stderr)
        return 1
    if len(wakes) != options.wakes:
        print(f"read_words: {vcd}: EN rises {len(wakes)} times, {options.wakes} expected", file=sys.stderr)
        return 1
    for number, (en_rise, words) in enumerate(wakes):
        for time, address, data in words:
            bits = "".join("x" if bit is None else str(bit) for bit in reversed(data))
            print(f"wake {number} word {address} at {(time - en_rise) * 1e6:.3f} us: {bits}")

    if options.wakes > 1:
        outside = [wake for wake in options.complete if wake not in range(options.wakes)]
        if outside:
            print(f"read_words: --complete {outside[0]} is not a wake of the {options.wakes}", file=sys.stderr)
            return 1
        errors, latest = 0, []
        for en_rise, words in wakes:
            first = [(time, data) for time, address, data in words if address == 0][:1]
            if not first:
                errors += BITS
                continue
            time, data = first[0]
            errors += wrong_bits(data, pattern[0], range(BITS))
            latest.append((time - en_rise) * 1e6)
        print(f"word0_errors = {errors}")
        if len(latest) == len(wakes):
            print(f"first_word_us = {max(latest):.4f}")
        if options.complete:
            score_wakes(wakes, pattern, set(options.complete), read_signatures(changes) if options.signature else None)
        return 0

    en_rise, words = wakes[0]
    if options.weak:
        weak = {tuple(cell) for cell in options.weak}
        outside = [cell for cell in sorted(weak) if cell[0] not in range(WORDS) or cell[1] not in range(BITS)]
        if outside:
            print(f"read_words: --weak {outside[0][0]} {outside[0][1]} is outside the array", file=sys.stderr)
            return 1
        found = {address: data for _, address, data in words[:WORDS]}
        errors, flagged = 0, set()
        for address in range(WORDS):
            data = found.get(address)
            if data is None:
                errors += BITS
                continue
            cells = [column for column in range(BITS) if (address, column) not in weak]
            errors += wrong_bits(data, pattern[address], cells)
            flagged |= {(address, column) for column in range(BITS) if (address, column) in weak and data[column] == 0}
        print(f"weak_flagged = {int(flagged == weak)}")
        print(f"nominal_errors = {errors}")
        return 0

    print(f"bit_errors = {score(words, pattern)}")
    if options.signature:
        expected = crc16(pattern)
        shown = "none" if signature is None else f"0x{signature:04X}"
        print(f"signature {shown} read, 0x{expected:04X} expected")
        print(f"signature_errors = {int(signature != expected)}")
    times = {address: time for time, address, _ in words}
    if 0 in times:
        print(f"first_word_us = {(times[0] - en_rise) * 1e6:.4f}")
    if WORDS - 1 in times:
        print(f"last_word_us = {(times[WORDS - 1] - en_rise) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
