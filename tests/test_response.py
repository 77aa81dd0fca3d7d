import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import response  # noqa: E402


def second_order(frequency, f0, q, gain):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def raw_text(frequency, values, name="vout"):
    lines = [
        "Title: test response",
        "Date: none",
        "Plotname: AC Analysis",
        "Flags: complex",
        "No. Variables: 2",
        f"No. Points: {len(frequency)}",
        "Variables:",
        "\t0\tfrequency\tfrequency grid=3",
        f"\t1\t{name}\tvoltage",
        "Values:",
    ]
    for index, (f, h) in enumerate(zip(frequency, values)):
        lines.append(f" {index}\t{f:.15e},0.000000000000000e+00")
        lines.append(f"\t{h.real:.15e},{h.imag:.15e}")
        lines.append("")
    return "\n".join(lines) + "\n"


FREQUENCY = np.logspace(3, 9, 1201)


def test_butterworth_pair_gives_f0_and_gain():
    h = second_order(FREQUENCY, 4.265e6, 1 / math.sqrt(2), 2.0)
    result = response.figures(FREQUENCY, h)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert result["f3db_hz"] == pytest.approx(4.265e6, rel=2e-3)
    assert result["peaking_db"] < 1e-3


def test_peaked_section_matches_closed_form():
    q = 1.307
    h = second_order(FREQUENCY, 4.265e6, q, 2.235)
    result = response.figures(FREQUENCY, h)
    peak = q / math.sqrt(1 - 1 / (4 * q * q))
    a = 1 - 1 / (2 * q * q)
    f3db = 4.265e6 * math.sqrt(a + math.sqrt(a * a + 1))
    assert result["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.01)
    assert result["f3db_hz"] == pytest.approx(f3db, rel=2e-3)
    expected = abs(second_order(np.array([100e3]), 4.265e6, q, 2.235)[0])
    assert result["gain_db"] == pytest.approx(20 * math.log10(expected), abs=1e-4)


def test_halved_corner_is_seen():
    full = response.figures(FREQUENCY, second_order(FREQUENCY, 4e6, 0.7071, 1))
    half = response.figures(FREQUENCY, second_order(FREQUENCY, 2e6, 0.7071, 1))
    assert full["f3db_hz"] / half["f3db_hz"] == pytest.approx(2, rel=5e-3)


def test_sweep_order_does_not_matter():
    h = second_order(FREQUENCY, 3e6, 1.0, 1.5)
    forward = response.figures(FREQUENCY, h)
    backward = response.figures(FREQUENCY[::-1], h[::-1])
    assert forward == pytest.approx(backward)


def test_inverted_response_keeps_gain_and_corner():
    h = second_order(FREQUENCY, 3e6, 0.7071, 1.5)
    assert response.figures(FREQUENCY, -h) == pytest.approx(response.figures(FREQUENCY, h))


def test_no_corner_in_sweep_fails():
    h = second_order(FREQUENCY, 5e9, 0.7071, 1)
    with pytest.raises(ValueError):
        response.figures(FREQUENCY, h)


def test_raw_file_round_trip(tmp_path):
    h = second_order(FREQUENCY, 4.265e6, 1 / math.sqrt(2), 2.575)
    path = tmp_path / "response.raw"
    path.write_text(raw_text(FREQUENCY, h))
    frequency, values = response.read_ac_raw(path, "vout")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(values, h)
    assert response.main([str(path)]) == 0


def test_truncated_raw_file_fails(tmp_path):
    text = raw_text(FREQUENCY, second_order(FREQUENCY, 4e6, 0.7071, 1))
    path = tmp_path / "cut.raw"
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(response.RawFileError):
        response.read_ac_raw(path, "vout")


def test_file_cut_inside_a_point_fails(tmp_path):
    text = raw_text(FREQUENCY[:20], second_order(FREQUENCY[:20], 4e6, 0.7071, 1))
    path = tmp_path / "cut.raw"
    path.write_text(text.rsplit("\t", 1)[0])
    with pytest.raises(response.RawFileError):
        response.read_ac_raw(path, "vout")


def test_garbled_number_fails(tmp_path):
    text = raw_text(FREQUENCY[:20], second_order(FREQUENCY[:20], 4e6, 0.7071, 1))
    path = tmp_path / "bad.raw"
    lines = text.splitlines()
    lines[12] = "\t1.2.3e-01,0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(response.RawFileError):
        response.read_ac_raw(path, "vout")


def test_missing_vector_and_file_fail(tmp_path):
    path = tmp_path / "response.raw"
    path.write_text(raw_text(FREQUENCY[:20], second_order(FREQUENCY[:20], 4e6, 0.7071, 1)))
    with pytest.raises(response.RawFileError):
        response.read_ac_raw(path, "v(other)")
    with pytest.raises(FileNotFoundError):
        response.read_ac_raw(tmp_path / "absent.raw", "v(vout)")


def test_transient_plot_is_refused(tmp_path):
    text = raw_text(FREQUENCY[:20], second_order(FREQUENCY[:20], 4e6, 0.7071, 1))
    path = tmp_path / "tran.raw"
    path.write_text(text.replace("Flags: complex", "Flags: real"))
    with pytest.raises(response.RawFileError):
        response.read_ac_raw(path, "vout")
