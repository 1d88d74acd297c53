import re
import subprocess

import numpy as np
import pytest

from muster_card import ngspice, raw

from conftest import CASES


def _print_table(text):
    """Columns of ngspice's own printed table, keyed by the header names."""
    rows, names = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["Index", "v-sweep"]:
            names = words
            continue
        if names and words and words[0].isdigit() and len(words) == len(names):
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise AssertionError("ngspice printed no table")
    table = np.array(rows)
    return {name.lower(): table[:, index] for index, name in enumerate(names[1:])}


@pytest.mark.ngspice
def test_both_polarities_against_printed_table(build, tmp_path):
    deck = (CASES / "both_polarities.sp").read_text()
    result = ngspice.run_deck(deck, "polarity", build=build)
    plot = result.plot("DC transfer")

    printed = subprocess.run(["ngspice", "-b", str(CASES / "both_polarities.sp")], cwd=tmp_path,
                             env={"HOME": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                             capture_output=True, text=True, check=True).stdout
    table = _print_table(printed)

    nmos, pmos = plot["i(vmn)"], plot["i(vmp)"]
    assert nmos.max() > 1e-5 and pmos.min() < -1e-6
    assert np.all(nmos >= 0) and np.all(pmos <= 0)
    # the printed table keeps six digits
    assert np.allclose(nmos, table["vmn#branch"], rtol=1e-5, atol=1e-15)
    assert np.allclose(pmos, table["vmp#branch"], rtol=1e-5, atol=1e-15)


def _binary_raw(points=3, variables=2, complex_values=False, declared=None):
    flags = "complex" if complex_values else "real"
    header = (f"Title: test\nDate: today\nPlotname: DC transfer characteristic\nFlags: {flags}\n"
              f"No. Variables: {variables}\nNo. Points: {declared if declared is not None else points}\n"
              "Variables:\n" + "".join(f"\t{index}\tv{index}\tvoltage\n" for index in range(variables)) + "Binary:\n")
    values = np.arange(points * variables * (2 if complex_values else 1), dtype="<f8")
    return header.encode() + values.tobytes()


def test_binary_real_and_complex(tmp_path):
    path = tmp_path / "real.raw"
    path.write_bytes(_binary_raw() + _binary_raw(points=2, complex_values=True))
    real, complex_plot = raw.read(path)
    assert list(real["v1"]) == [1.0, 3.0, 5.0]
    assert complex_plot.complex
    assert complex_plot["v0"][1] == 4 + 5j


def test_truncated_file_fails_with_offset(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(_binary_raw()[:-5])
    with pytest.raises(raw.RawError, match=r"cut.raw.*byte"):
        raw.read(path)


def test_point_count_disagreeing_with_data_fails(tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(_binary_raw(points=3, declared=4))
    with pytest.raises(raw.RawError, match="expected"):
        raw.read(path)
    # more data than declared leaves bytes that are not a header
    path.write_bytes(_binary_raw(points=3, declared=2))
    with pytest.raises(raw.RawError, match="byte"):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(_binary_raw().replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(raw.RawError, match="point count"):
        raw.read(path)
    path.write_bytes(_binary_raw().replace(b"Flags: real", b"Flags: strange"))
    with pytest.raises(raw.RawError, match="flags"):
        raw.read(path)


def test_ascii_real_and_complex(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(a)\tvoltage\nValues:\n"
                    "0\t1.0,0.0\n\t2.0,-3.0\n1\t10.0,0.0\n\t4.0,5.0\n")
    plot = raw.read(path)[0]
    assert plot["v(a)"][0] == 2 - 3j and plot["v(a)"][1] == 4 + 5j


def test_ascii_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tv-sweep\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n0\t1.0\n\t2.0\n1\t3.0\n")
    with pytest.raises(raw.RawError, match="ends"):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "absent.raw")
