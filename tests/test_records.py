# ----------------------------------------------------------------------------
# test_records.py    wrdata reader, layouts and damaged files
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from loupe.records import RecordError, read_record


# --- Layouts ----------------------------------------------------------------

def test_paired_layout_with_header(cases):
    record = read_record(cases / "pulse_positive.txt")

    assert record.scale_name == "time"
    assert record.names == ["v(inj)", "v(shaper)"]
    assert record.scale[0] == 0.0
    assert record["v(inj)"][0] == 0.0
    assert record["v(inj)"][-1] == pytest.approx(1.8)
    assert record["v(shaper)"][0] == pytest.approx(0.9)
    assert record["time"] is record.scale


def test_names_match_without_v_and_case(cases):
    record = read_record(cases / "pulse_positive.txt")

    assert record["shaper"] is record["v(shaper)"]
    assert record["V(SHAPER)"] is record["v(shaper)"]
    assert "inj" in record
    assert "out" not in record


def test_headerless_pair_takes_given_names(cases):
    plain = read_record(cases / "pulse_negative.txt")
    named = read_record(cases / "pulse_negative.txt", names=["v(shaper)"])

    assert plain.names == ["y1"]
    assert named.names == ["v(shaper)"]
    assert np.array_equal(plain["y1"], named["shaper"])
    assert named["shaper"][0] == pytest.approx(1.1)


def test_single_scale_layout(cases):
    record = read_record(cases / "noise_record.txt")

    assert record.names == ["v(shaper)", "v(disc)"]
    assert len(record) == 4000
    assert record.scale[1] == pytest.approx(1e-9)


def test_headerless_layouts_are_told_apart(tmp_path):
    paired = tmp_path / "paired.txt"
    paired.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    single = tmp_path / "single.txt"
    single.write_text("0 1 4 5\n1 2 5 6\n2 3 6 7\n")

    assert read_record(paired).names == ["y1", "y2"]
    assert np.array_equal(read_record(paired)["y2"], [5, 6, 7])
    assert read_record(single).names == ["y1", "y2", "y3"]
    assert np.array_equal(read_record(single)["y2"], [4, 5, 6])


# --- Damaged records --------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("comment_only.txt",  "no data rows"),
    ("header_only.txt",   "header but no data rows"),
    ("truncated.txt",     "no newline"),
    ("ragged.txt",        "last line .* has 1 fields, expected 2"),
    ("garbled.txt",       "non-numeric field '2.09504548x-07'"),
    ("nonmonotonic.txt",  "not increasing"),
    ("repeated_time.txt", "not increasing"),
    ("not_finite.txt",    "non-finite"),
    ("mixed_scale.txt",   "scale column 3 differs"),
])
def test_damaged_case_fails(cases, name, message):
    with pytest.raises(RecordError, match=message):
        read_record(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_record(tmp_path / "absent.txt")


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")

    with pytest.raises(RecordError, match="empty file"):
        read_record(path)


def test_header_in_the_middle_fails(tmp_path):
    path = tmp_path / "two_blocks.txt"
    path.write_text(" time v(a)\n0 1\n1 2\n time v(a)\n2 3\n")

    with pytest.raises(RecordError, match="non-numeric field 'time'"):
        read_record(path)


def test_minimum_rows(cases):
    assert len(read_record(cases / "short.txt", min_rows=3)) == 3

    with pytest.raises(RecordError, match="3 rows, at least 4 needed"):
        read_record(cases / "short.txt", min_rows=4)


def test_absent_vector_fails(cases):
    record = read_record(cases / "pulse_positive.txt")

    with pytest.raises(RecordError, match="no vector 'v\\(out\\)'"):
        record["v(out)"]
    with pytest.raises(RecordError, match="no vector v\\(out\\)"):
        read_record(cases / "pulse_positive.txt", names=["v(shaper)", "v(out)"])


def test_wrong_name_count_fails(cases):
    with pytest.raises(RecordError, match="1 vectors but 2 names"):
        read_record(cases / "pulse_negative.txt", names=["a", "b"])


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)


# --- Real ngspice output ----------------------------------------------------

DECK = """wrdata layouts
v1 in 0 dc 0 ac 1 pulse(0 1 10n 1n 1n 50n 200n)
r1 in out 1k
c1 out 0 1p
.control
tran 1n 60n
set wr_vecnames
wrdata {folder}/paired.txt v(in) v(out)
set wr_singlescale
wrdata {folder}/single.txt v(in) v(out)
unset wr_singlescale
unset wr_vecnames
wrdata {folder}/plain.txt v(in) v(out)
noise v(out) v1 dec 10 1k 1g
setplot noise1
set wr_vecnames
wrdata {folder}/density.txt onoise_spectrum
.endc
.end
"""


def test_ngspice_wrdata_layouts(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the reader against its writer"
    deck = tmp_path / "layouts.sp"
    deck.write_text(DECK.format(folder=tmp_path))
    subprocess.run([ngspice, "-b", str(deck)], check=True, capture_output=True, timeout=60)

    paired = read_record(tmp_path / "paired.txt")
    single = read_record(tmp_path / "single.txt")
    plain = read_record(tmp_path / "plain.txt", names=["v(in)", "v(out)"])
    density = read_record(tmp_path / "density.txt")

    assert paired.names == single.names == ["v(in)", "v(out)"]
    for record in (single, plain):
        assert np.array_equal(record.scale, paired.scale)
        assert np.array_equal(record["out"], paired["out"])
    assert paired["in"].max() == pytest.approx(1.0)
    assert density.scale_name == "frequency"
    assert density.scale[0] == pytest.approx(1e3)
    assert density["onoise_spectrum"].min() > 0
