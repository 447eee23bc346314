# ----------------------------------------------------------------------------
# test_plots.py    Readers behind the datasheet plots
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loupe.plots import (PlotError, Source, corner_folder, main, plot_scurves, read_linearity,
                         read_noise, read_samples, read_scurves, read_shapes, read_transfer,
                         run_commit, run_source, trim_core)
from loupe.records import RecordError

ROOT = Path(__file__).resolve().parent.parent


def png_size(path: Path) -> tuple[int, int]:
    header = path.read_bytes()[16:24]
    return int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")


def fake_run(folder: Path, cases: Path, bench: str, corners, records, cells="plots_cells_extracted.spice",
             commit="cb64588\n") -> Path:
    """A signoff --out folder holding the given case records at each corner."""
    for corner in corners:
        place = folder / "spec" / bench / corner
        place.mkdir(parents=True)
        shutil.copy(cases / cells, place / "cells.spice")
        for name, case in records.items():
            shutil.copy(cases / case, place / name)
    if commit is not None:
        (folder / "commit").write_text(commit)
    return folder


# --- Run folders ------------------------------------------------------------

def test_source_of_a_run(tmp_path, cases):
    run = fake_run(tmp_path, cases, "pulse_shapes", ["tt", "ff_hot"], {"shape_2000.txt": "plots_shape.txt"})
    source = run_source(run, "pulse_shapes", ["tt", "ff_hot"])

    assert source == Source("pulse_shapes", ("tt", "ff_hot"), "extracted", "cb64588")
    assert "pulse_shapes at tt and ff_hot, commit cb64588" in source.footnote()
    assert "Trim core extracted" in source.footnote()


def test_trim_core_kinds(tmp_path, cases):
    for kind in ("extracted", "schematic"):
        place = tmp_path / kind
        place.mkdir()
        shutil.copy(cases / f"plots_cells_{kind}.spice", place / "cells.spice")
        assert trim_core([place]) == kind

    with pytest.raises(PlotError, match="mix"):
        trim_core([tmp_path / "extracted", tmp_path / "schematic"])
    with pytest.raises(PlotError, match="no such file"):
        trim_core([tmp_path])


def test_missing_corner_fails(tmp_path, cases):
    run = fake_run(tmp_path, cases, "noise", ["tt"], {"noise.txt": "noise_density.txt"})

    with pytest.raises(PlotError, match="not run at ss_cold"):
        corner_folder(run, "noise", "ss_cold")


@pytest.mark.parametrize("text, words", [(None, "no such file"), ("", "not one short commit"),
                                         ("cb64588 3f9e90d\n", "not one short commit"),
                                         ("main\n", "not one short commit")])
def test_commit_stamp_must_be_one_commit(tmp_path, text, words):
    if text is not None:
        (tmp_path / "commit").write_text(text)
    with pytest.raises(PlotError, match=words):
        run_commit(tmp_path)


def test_dirty_commit_stamp(tmp_path):
    (tmp_path / "commit").write_text("cb64588+dirty\n")
    assert run_commit(tmp_path) == "cb64588+dirty"


# --- Records ----------------------------------------------------------------

def test_pulse_peak(tmp_path, cases):
    run = fake_run(tmp_path, cases, "pulse_shapes", ["tt"],
                   {"shape_2000.txt": "plots_shape.txt", "shape_150.txt": "plots_shape.txt"})
    shapes = read_shapes(corner_folder(run, "pulse_shapes", "tt"))

    assert [shape.charge for shape in shapes] == [150, 2000]
    assert shapes[1].peak == pytest.approx(0.1185, rel=2e-3)
    assert shapes[1].peak_time == pytest.approx(260e-9, abs=5e-9)
    assert shapes[1].signal[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt", "header_only.txt"])
def test_damaged_pulse_fails(tmp_path, cases, case):
    run = fake_run(tmp_path, cases, "pulse_shapes", ["tt"], {"shape_2000.txt": case})

    with pytest.raises(ValueError):
        read_shapes(corner_folder(run, "pulse_shapes", "tt"))


def test_pulse_without_records_fails(tmp_path, cases):
    run = fake_run(tmp_path, cases, "pulse_shapes", ["tt"], {})

    with pytest.raises(PlotError, match="no shape_CHARGE.txt"):
        read_shapes(corner_folder(run, "pulse_shapes", "tt"))


def test_linearity(tmp_path, cases):
    records = {f"lin_{charge}.txt": f"linearity_{charge:04d}.txt" for charge in (800, 1600, 2400, 3200, 4000)}
    run = fake_run(tmp_path, cases, "linearity", ["tt"], records)
    result = read_linearity(corner_folder(run, "linearity", "tt"), vector="v(shaper)", injection_time=200e-9)

    assert result.charges.tolist() == [800, 1600, 2400, 3200, 4000]
    assert result.slope == pytest.approx(30e-6, rel=2e-3)
    assert np.max(np.abs(result.deviation_pct)) == pytest.approx(1.0, abs=0.02)
    assert result.charges[np.argmax(np.abs(result.deviation_pct))] == 1600


def test_noise_density(cases):
    result = read_noise(cases / "noise_density.txt")

    assert result.rms == pytest.approx(4.8e-3, rel=5e-3)
    assert result.frequency[0] == pytest.approx(1.0)


def test_trim_transfer(cases):
    levels = read_transfer(cases / "plots_trim_transfer.txt")

    assert levels.size == 128
    assert levels[0] == pytest.approx(58.9e-3, abs=1e-6)


def test_trim_transfer_missing_codes_fail(tmp_path, cases):
    lines = (cases / "plots_trim_transfer.txt").read_text().splitlines(keepends=True)
    (tmp_path / "short.txt").write_text("".join(lines[:60] + lines[61:]))

    with pytest.raises(PlotError, match="codes are not 0 to 127"):
        read_transfer(tmp_path / "short.txt")
    with pytest.raises(RecordError, match="truncated"):
        read_transfer(cases / "truncated.txt")


# --- Tables -----------------------------------------------------------------

def test_samples(cases):
    samples = read_samples(cases / "plots_values.csv")

    assert list(samples["offset"]) == ["tt", "ss_cold"]
    assert samples["offset"]["tt"] == {1: -96.5, 2: 12.25, 3: 140.0}
    assert np.std(list(samples["threshold"]["ss_cold"].values()), ddof=1) == pytest.approx(10.8282, rel=1e-4)


def test_samples_need_the_plots_rows(cases):
    with pytest.raises(PlotError, match="loupe_plots.toml"):
        read_samples(cases / "plots_values_sigma_only.csv")


def test_samples_row_as_a_statistic_fails(tmp_path, cases):
    text = (cases / "plots_values.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("tt sample 2", '"tt, sigma of 3 samples"'))

    with pytest.raises(PlotError, match="not at one sample"):
        read_samples(tmp_path / "values.csv")


@pytest.mark.parametrize("case, words", [("plots_values_garbled.csv", "line 9 has a non-numeric"),
                                         ("plots_values_truncated.csv", "truncated"),
                                         ("plots_scurves.csv", "header is"),
                                         ("missing.csv", "no such file")])
def test_damaged_values_fail(cases, case, words):
    with pytest.raises(PlotError, match=words):
        read_samples(cases / case)


def test_scurves(cases):
    curves = read_scurves(cases / "plots_scurves.csv")

    assert list(curves) == ["tt", "ff_hot"]
    assert sorted(curves["tt"]) == [1, 2]
    curve = curves["tt"][2]
    assert np.interp(0.5, curve.probability, curve.charge) == pytest.approx(410, abs=1)


@pytest.mark.parametrize("case, words", [("plots_scurves_garbled.csv", "outside 0 to 1"),
                                         ("plots_scurves_truncated.csv", "truncated"),
                                         ("plots_values.csv", "header is")])
def test_damaged_scurves_fail(cases, case, words):
    with pytest.raises(PlotError, match=words):
        read_scurves(cases / case)


# --- Command line -----------------------------------------------------------

def test_readers_load_without_matplotlib():
    code = "import sys, loupe.plots; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


def test_missing_values_file_is_a_plain_failure(tmp_path, capsys):
    assert main(["trim-spread", str(tmp_path / "spec" / "values.csv"), str(tmp_path / "out.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_spread_plot(tmp_path, cases):
    run = fake_run(tmp_path / "trim", cases, "trim", ["tt_sample_1", "ss_cold_sample_1"], {})
    shutil.copy(cases / "plots_values.csv", run / "spec" / "values.csv")
    out = tmp_path / "spread.png"

    assert main(["trim-spread", str(run / "spec" / "values.csv"), str(out)]) == 0
    assert png_size(out) == (640, 420)
    assert out.stat().st_size < 80_000


def test_scurve_plot(tmp_path, cases):
    curves = read_scurves(cases / "plots_scurves.csv")
    source = Source("plots_scurves.csv", tuple(curves), "model", "cb64588")
    out = tmp_path / "scurves.png"

    assert plot_scurves(curves, source, out) < 80_000
    assert png_size(out) == (640, 420)
    assert source.footnote().startswith("Python model record plots_scurves.csv at tt and ff_hot")
