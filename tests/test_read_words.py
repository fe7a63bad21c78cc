import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import read_words  # noqa: E402

CHECKERBOARD = ROOT / "tests" / "cases" / "checkerboard.hex"
SIGNALS = ["en", "clk", "valid", "done", *(f"addr{bit}" for bit in range(4)), *(f"data{bit}" for bit in range(16)),
           *(f"sig{bit}" for bit in range(16))]


def trace(wakes, words, period_ns=1000, first_word_edge=6, en_low_ns=None, signature=None, signatures=None):
    """A VCD as eprvcd writes it: EN rises wakes[i] ns after the start, words come out from an edge on. DONE and
    SIG show signature after every wake, or signatures[i] after wake i where that is not None."""
    codes = {name: chr(33 + index) for index, name in enumerate(SIGNALS)}
    events = {}

    def put(time_ns, name, value):
        events.setdefault(int(time_ns * 1000), []).append(f"{value}{codes[name]}")

    end = 0
    for number, en_at in enumerate(wakes):
        put(en_at, "en", 1)
        first_edge = (en_at // period_ns + 1) * period_ns
        for index, word in enumerate(words[number]):
            edge = first_edge + (first_word_edge - 1 + index) * period_ns + 1
            put(edge, "valid", 1)
            for bit in range(4):
                put(edge, f"addr{bit}", (index >> bit) & 1)
            for bit in range(16):
                put(edge, f"data{bit}", (word >> bit) & 1)
        done = first_edge + (first_word_edge - 1 + len(words[number])) * period_ns + 1
        put(done, "valid", 0)
        shown = signature if signatures is None else signatures[number]
        if shown is not None:
            put(done, "done", 1)
            for bit in range(16):
                put(done, f"sig{bit}", (shown >> bit) & 1)
        end = done + 2 * period_ns
        if number + 1 < len(wakes):
            put(wakes[number + 1] - (en_low_ns or 2000), "en", 0)
            if shown is not None:
                put(wakes[number + 1] - (en_low_ns or 2000), "done", 0)
    for edge in range(0, end, period_ns):
        put(edge, "clk", 1)
        put(edge + period_ns // 2, "clk", 0)
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars", *(f"0{code}" for code in codes.values())]
    for time in sorted(events):
        lines.append(f"#{time}")
        lines += events[time]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *options):
    vcd = tmp_path / "wilrom_seq.vcd"
    vcd.write_text(text)
    return read_words.main([str(CHECKERBOARD), "--vcd", str(vcd), *options])


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


CHECKER = [0xAAAA, 0x5555] * 8


def test_clean_read_has_no_errors_and_known_times(tmp_path, capsys):
    assert run(tmp_path, trace([970], [CHECKER])) == 0
    result = figures(capsys)
    assert result["bit_errors"] == 0
    assert result["first_word_us"] == pytest.approx(5.031, abs=1e-3)
    assert result["last_word_us"] == pytest.approx(20.031, abs=1e-3)


def test_one_wrong_bit_counts_one(tmp_path, capsys):
    words = list(CHECKER)
    words[15] ^= 1 << 9
    assert run(tmp_path, trace([970], [words])) == 0
    assert figures(capsys)["bit_errors"] == 1


def test_stale_last_word_counts_all_its_bits(tmp_path, capsys):
    words = list(CHECKER)
    words[15] = words[14]
    assert run(tmp_path, trace([970], [words])) == 0
    assert figures(capsys)["bit_errors"] == 16


def test_missing_words_count_as_wrong(tmp_path, capsys):
    assert run(tmp_path, trace([970], [CHECKER[:14]])) == 0
    result = figures(capsys)
    assert result["bit_errors"] == 32
    assert "last_word_us" not in result


def test_wakes_report_the_later_first_word(tmp_path, capsys):
    text = trace([970, 10030], [CHECKER[:1], CHECKER[:1]])
    assert run(tmp_path, text, "--wakes", "2") == 0
    result = figures(capsys)
    assert result["first_word_us"] == pytest.approx(5.971, abs=1e-3)
    assert result["word0_errors"] == 0


@pytest.mark.parametrize("bad_wake", [0, 1])
def test_wrong_word0_in_either_wake_is_counted(tmp_path, capsys, bad_wake):
    words = [[CHECKER[0]], [CHECKER[0]]]
    words[bad_wake] = [CHECKER[0] ^ 0x0003]
    assert run(tmp_path, trace([970, 10030], words), "--wakes", "2") == 0
    assert figures(capsys)["word0_errors"] == 2


def test_margin_flags_the_weak_cell_only(tmp_path, capsys):
    words = [0xFFFF] * 16
    words[1] = 0xFFFE
    vcd = tmp_path / "wilrom_seq.vcd"
    vcd.write_text(trace([970], [words]))
    pattern = tmp_path / "ones.hex"
    pattern.write_text("FFFF\n" * 16)
    assert read_words.main([str(pattern), "--vcd", str(vcd), "--weak", "1", "0"]) == 0
    result = figures(capsys)
    assert result == {"weak_flagged": 1, "nominal_errors": 0}


def test_margin_read_that_passes_the_weak_cell_is_not_flagged(tmp_path, capsys):
    vcd = tmp_path / "wilrom_seq.vcd"
    vcd.write_text(trace([970], [[0xFFFF] * 16]))
    pattern = tmp_path / "ones.hex"
    pattern.write_text("FFFF\n" * 16)
    assert read_words.main([str(pattern), "--vcd", str(vcd), "--weak", "1", "0"]) == 0
    assert figures(capsys)["weak_flagged"] == 0


def margin(tmp_path, words, *cells):
    vcd = tmp_path / "wilrom_seq.vcd"
    vcd.write_text(trace([970], [words]))
    pattern = tmp_path / "ones.hex"
    pattern.write_text("FFFF\n" * 16)
    options = [item for row, column in cells for item in ("--weak", str(row), str(column))]
    return read_words.main([str(pattern), "--vcd", str(vcd), *options])


def test_margin_flags_two_weak_cells(tmp_path, capsys):
    words = [0xFFFF] * 16
    words[1] = 0xFFFE
    words[13] = 0xEFFF
    assert margin(tmp_path, words, (1, 0), (13, 12)) == 0
    assert figures(capsys) == {"weak_flagged": 1, "nominal_errors": 0}


@pytest.mark.parametrize("cells", [((1, 0), (13, 12)), ((13, 12), (1, 0))])
@pytest.mark.parametrize("passed", [(1, 0), (13, 12)])
def test_margin_read_that_passes_either_weak_cell_is_not_flagged(tmp_path, capsys, cells, passed):
    words = [0xFFFF] * 16
    for row, column in cells:
        if (row, column) != passed:
            words[row] &= ~(1 << column)
    assert margin(tmp_path, words, *cells) == 0
    assert figures(capsys) == {"weak_flagged": 0, "nominal_errors": 0}


def test_margin_counts_every_other_wrong_bit(tmp_path, capsys):
    words = [0xFFFF] * 16
    words[1] = 0xFFFE & ~(1 << 12)
    words[13] = 0xEFFF & ~1
    words[7] = 0x7FFF
    assert margin(tmp_path, words, (1, 0), (13, 12)) == 0
    assert figures(capsys) == {"weak_flagged": 1, "nominal_errors": 3}


def test_margin_counts_a_missing_word_whole(tmp_path, capsys):
    words = [0xFFFF] * 13
    words[1] = 0xFFFE
    assert margin(tmp_path, words, (1, 0), (13, 12)) == 0
    assert figures(capsys) == {"weak_flagged": 0, "nominal_errors": 48}


def test_margin_refuses_a_cell_outside_the_array(tmp_path):
    assert margin(tmp_path, [0xFFFF] * 16, (1, 0), (16, 3)) == 1


def test_missing_trace_fails(tmp_path):
    assert read_words.main([str(CHECKERBOARD), "--vcd", str(tmp_path / "absent.vcd")]) == 1


def test_garbled_trace_fails(tmp_path):
    text = trace([970], [CHECKER]).replace("#5000", "#5x00", 1)
    assert run(tmp_path, text) == 1


def test_trace_without_data_fails(tmp_path):
    text = "\n".join(line for line in trace([970], [CHECKER]).splitlines() if "data7 " not in line)
    assert run(tmp_path, text) == 1


def test_wrong_number_of_wakes_fails(tmp_path):
    assert run(tmp_path, trace([970], [CHECKER]), "--wakes", "2") == 1


def crc_low_bit_first(words):
    crc = 0xFFFF
    for word in words:
        for position in range(16):
            feedback = ((crc >> 15) ^ (word >> position)) & 1
            crc = (crc << 1) & 0xFFFF
            if feedback:
                crc ^= 0x1021
    return crc


def test_crc_of_the_check_string():
    # check value of this CRC (polynomial 0x1021, initial 0xFFFF, no reflection) over the ASCII "123456789"
    assert read_words.crc16(b"123456789", width=8) == 0x29B1


def test_crc_of_words_equals_crc_of_their_bytes():
    assert read_words.crc16([0x3132, 0x3334, 0x3536, 0x3738]) == read_words.crc16(b"12345678", width=8)


def test_right_signature_scores_zero(tmp_path, capsys):
    assert run(tmp_path, trace([970], [CHECKER], signature=read_words.crc16(CHECKER)), "--signature") == 0
    result = figures(capsys)
    assert result["signature_errors"] == 0
    assert result["bit_errors"] == 0


def test_signature_in_swapped_bit_order_is_wrong(tmp_path, capsys):
    swapped = crc_low_bit_first(CHECKER)
    assert swapped != read_words.crc16(CHECKER)
    assert run(tmp_path, trace([970], [CHECKER], signature=swapped), "--signature") == 0
    assert figures(capsys)["signature_errors"] == 1


def test_signature_one_bit_off_is_wrong(tmp_path, capsys):
    assert run(tmp_path, trace([970], [CHECKER], signature=read_words.crc16(CHECKER) ^ 0x0100), "--signature") == 0
    assert figures(capsys)["signature_errors"] == 1


def test_signature_never_shown_is_wrong(tmp_path, capsys):
    assert run(tmp_path, trace([970], [CHECKER]), "--signature") == 0
    assert figures(capsys)["signature_errors"] == 1


def test_trace_without_sig_fails(tmp_path, capsys):
    code = chr(33 + SIGNALS.index("sig4"))
    text = trace([970], [CHECKER], signature=read_words.crc16(CHECKER))
    text = "\n".join(line for line in text.splitlines() if "sig4 " not in line and line not in (f"0{code}", f"1{code}"))
    assert run(tmp_path, text, "--signature") == 1
    assert "lacks sig4" in capsys.readouterr().err


# wake bench: a full read, one cut short by EN falling, and a full read again
REWAKE = [970, 24970, 33030]


def rewake(tmp_path, words, signatures, *options):
    text = trace(REWAKE, words, signatures=signatures)
    return run(tmp_path, text, "--wakes", "3", "--complete", "0", "2", "--signature", *options)


def test_rewake_scores_every_word_and_both_signatures(tmp_path, capsys):
    crc = read_words.crc16(CHECKER)
    assert rewake(tmp_path, [CHECKER, CHECKER[:1], CHECKER], [crc, None, crc]) == 0
    result = figures(capsys)
    assert result == {"word0_errors": 0, "first_word_us": pytest.approx(5.971, abs=1e-3), "bit_errors": 0,
                      "last_word_us": pytest.approx(20.971, abs=1e-3), "signature_errors": 0}


@pytest.mark.parametrize("wake", [0, 1, 2])
def test_rewake_counts_a_wrong_bit_in_any_wake(tmp_path, capsys, wake):
    crc = read_words.crc16(CHECKER)
    words = [list(CHECKER), list(CHECKER[:1]), list(CHECKER)]
    words[wake][0] ^= 0x0100
    assert rewake(tmp_path, words, [crc, None, crc]) == 0
    result = figures(capsys)
    assert result["bit_errors"] == 1
    assert result["word0_errors"] == 1


@pytest.mark.parametrize("wake", [0, 2])
def test_rewake_counts_a_wrong_signature_in_either_full_wake(tmp_path, capsys, wake):
    crc = read_words.crc16(CHECKER)
    signatures = [crc, None, crc]
    signatures[wake] = crc ^ 0x8000
    assert rewake(tmp_path, [CHECKER, CHECKER[:1], CHECKER], signatures) == 0
    assert figures(capsys)["signature_errors"] == 1


def test_rewake_without_a_signature_after_the_second_full_read_is_wrong(tmp_path, capsys):
    crc = read_words.crc16(CHECKER)
    assert rewake(tmp_path, [CHECKER, CHECKER[:1], CHECKER], [crc, None, None]) == 0
    assert figures(capsys)["signature_errors"] == 1


def test_rewake_counts_words_missing_from_a_full_wake(tmp_path, capsys):
    crc = read_words.crc16(CHECKER)
    assert rewake(tmp_path, [CHECKER, CHECKER[:1], CHECKER[:15]], [crc, None, crc]) == 0
    result = figures(capsys)
    assert result["bit_errors"] == 16
    assert "last_word_us" not in result


def test_rewake_refuses_a_wake_that_is_not_there(tmp_path):
    text = trace(REWAKE, [CHECKER, CHECKER[:1], CHECKER])
    assert run(tmp_path, text, "--wakes", "3", "--complete", "0", "3") == 1
