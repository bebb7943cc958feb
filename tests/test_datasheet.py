# ---------------------------------------------------------------------------------------
# test_datasheet.py  the datasheet generator on a small sign-off run
# ---------------------------------------------------------------------------------------
"""The generator on a values.csv of tests/fixtures/datasheet and bench folders written here
with known answers; a garbled and a missing values.csv must fail and leave doc/ as it was."""

import json
import math
import shutil
import types
from pathlib import Path

import pytest

from alfselfcal import datasheet, touchstone

FIXTURES = Path(__file__).parent / "fixtures" / "datasheet"
ROWS, CORNER_ROWS, CONFIG = datasheet.load_toml(datasheet.CONFIG)
CORNERS = [corner["name"] for corner in CORNER_ROWS]
CELLS = CONFIG["library"]["cells"]
CODE = 12
BEST = 14
K_T0_4R = 4 * 1.380649e-23 * 290 * 50    # inoise^2 that gives F = 2 (3.0103 dB)
POWERUP = f"{CORNERS[0]} t_max=9e-12 t_rel=5.1e-07 t_up=2e-08"


# ---- bench folders with known answers

def write_wrdata(path, names, rows):
    lines = [" ".join(f"{name:18s}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def cells_spice(run, extracted):
    lines = ["* The cells of bench test"]
    for cell in CELLS:
        if cell in extracted:
            lines.append(f"* {cell}, extracted by the project")
        lines.append(f"* {cell}")
    (run / "cells.spice").write_text("\n".join(lines) + "\n")


def code_levels(code, vdd=1.2):
    return [vdd * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def sparam_run(run, s21_db):
    run.mkdir(parents=True)
    cells_spice(run, ["lna_core", "bias_dac"])
    (run / "post.log").write_text(f"code = {CODE}\ncode set {CODE}, read back {CODE}\n")
    write_wrdata(run / "sp_rb.txt", ["vsup"] + datasheet.CODE_LINES + ["v(vdd)"],
                 [[1.2] + code_levels(CODE) + [1.2]])
    s21 = 10 ** (s21_db / 20)
    wide = [[f, 0.5, 0.0, s21, 0.0, 0.01, 0.0, 0.3, 0.0] for f in (1e8, 1e9, 2.14e9, 1e10)]
    write_wrdata(run / "sp_s.txt", ["frequency"] + [n for p in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for n in (p, p)],
                 wide)
    band = [[2.11e9 + 0.005e9 * i, 0.2, 0.0, s21, 0.0] for i in range(13)]
    write_wrdata(run / "sp_band.txt", ["frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1"], band)


def noise_run(run):
    run.mkdir(parents=True)
    cells_spice(run, ["lna_core", "bias_dac"])
    inoise = math.sqrt(K_T0_4R)
    write_wrdata(run / "nf_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"], [[2.14e9, inoise, 1e-9]])
    write_wrdata(run / "nf_sweep.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [[1e9 + 0.5e9 * i, inoise * (1 + 0.1 * i), 1e-9] for i in range(7)])


def cal_run(run, code, best, extracted=("lna_core", "bias_dac")):
    run.mkdir(parents=True)
    cells_spice(run, extracted)
    sweep = " ".join(f"{10 + 0.2 * c:.3f}" for c in range(32))
    (run / "post.log").write_text(f"code = {code}\nsweep_best_code = {best}\n"
                                  f"S21 at 2.14 GHz by code 0..31 (dB): {sweep}\ndone_ns = 303.14\n")


def table_md(rows, measured):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        limit = ", ".join(([f"at least {row['min']}"] if "min" in row else [])
                          + ([f"at most {row['max']}"] if "max" in row else [])) or "no limit"
        status = "met" if row["name"] in measured else "not measured"
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {about} | {limit} |  | {row.get('unit', '')} |  |  |  | {status} |")
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    """(signoff folder, doc folder, runs folder) of a small run in tmp_path."""
    signoff = tmp_path / "signoff"
    spec = signoff / "alfselfcal" / "spec"
    spec.mkdir(parents=True)
    # a power-up row: its run folder is named after the row's conditions
    (spec / "values.csv").write_text((FIXTURES / "values.csv").read_text() + f"powerup_code,{POWERUP},2.0,LSB,schematic\n")
    (signoff / "alfselfcal" / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    measured = {line.split(",")[0] for line in (spec / "values.csv").read_text().splitlines()[1:]}
    (spec / "table.md").write_text(table_md(ROWS, measured))
    for number, corner in enumerate(CORNERS):
        sparam_run(spec / "sparam" / corner, 13.0 - 0.25 * number)
        noise_run(spec / "noise" / corner)
        cal_run(spec / "cal" / corner, CODE, BEST)
    for sample, code in ((1, 13), (2, 11)):
        cal_run(spec / "cal" / f"typical_sample_{sample}", code, BEST)
    # (its run folder lists the DAC as a schematic, unlike the corner's own, so that the row's key tells them apart)
    cal_run(spec / "cal" / POWERUP.replace(" ", "_").replace("=", "_"), CODE, BEST, extracted=["lna_core"])
    offset = spec / "offset" / "typical_sample_1"
    offset.mkdir(parents=True)
    cells_spice(offset, [])
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "layout_test.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    (doc / "layout_test.py").write_text("# " + "-" * 40 + "\n# layout_test.py  plot of a test cell\n# " + "-" * 40 + "\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    shutil.copyfile(FIXTURES / "mismatch-slow.md", runs / "mismatch-slow.md")
    return signoff, doc, runs


def run(signoff, doc, runs):
    return datasheet.main(["--signoff", str(signoff), "--doc", str(doc), "--runs", str(runs)])


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ---- the generator on the small run

def test_datasheet_figures_come_from_the_run(project):
    signoff, doc, runs = project
    assert run(signoff, doc, runs) == 0
    text = (doc / "datasheet.md").read_text()
    assert text.startswith("# alfselfcal")
    assert "generated by alfselfcal/datasheet.py" in text
    assert "verdict OPEN" in text

    # s21_band_low at every corner, in the configuration's corner order
    cells = line_of(text, "| s21_band_low |")
    assert cells[3:3 + len(CORNERS)] == ["12.81", "12.3", "12.49", "12.76", "12.9"]
    # a mismatch row shows its worst sample; a row of one corner reads n/a elsewhere
    assert line_of(text, "| cal_code_mismatch |")[3] == "3 (worst of 2)"
    assert line_of(text, "| power |")[4:3 + len(CORNERS)] == ["n/a"] * (len(CORNERS) - 1)
    assert line_of(text, "| nf |")[3] == "3.01"

    # the netlist key: extracted core and DAC for the deck benches, own measure for layout_lub
    key = line_of(text, "| s21_band_low |")[3 + len(CORNERS)]
    assert line_of(text, f"| {key} |")[1] == \
        "extracted lna_core, bias_dac with schematic peak_det, preamp, sa_latch"
    key = line_of(text, "| layout_lub |")[3 + len(CORNERS)]
    assert line_of(text, f"| {key} |")[1] == "drawn layout (GDS), own measure"

    # calibration: chosen 12, best 14, error 2, S21 = 10 + 0.2 code
    assert line_of(text, f"| {CORNERS[0]} | {CODE} |") == [CORNERS[0], "12", "14", "2", "12.40", "12.80"]
    # mismatch: the run's two samples (errors 1 and 3) and the record's three (5, 1, 3)
    sample_row = line_of(text, "| cal_code_mismatch, ")
    assert sample_row[2:7] == ["2", "11 to 13", "2.00", "1.41", "3"]
    record_row = line_of(text, "| recorded run ")
    assert record_row[1:8] == ["slow_cold", "3", "17 to 21", "3.00", "2.00", "5", "12.45 to 12.75"]

    # a row at its own conditions: its corner's cell, and the netlist of its own run folder
    assert line_of(text, "| powerup_code |")[3:3 + len(CORNERS)] == ["2"] + [""] * (len(CORNERS) - 1)
    assert "extracted lna_core with schematic bias_dac, peak_det, preamp, sa_latch" in text

    # pins follow the top's .subckt line, operating conditions the fixture and the power-up rows
    assert "| rfin | RF input |" in text
    assert "| reset held after vdd reaches its final value, tone applied | 510 ns (the sign-off ramps vdd " \
           "from 0 V in 20 ns) |" in text
    assert "| reset held to recalibrate, vdd and bias settled, tone applied | 60 ns |" in text
    assert "| vdb | 0.25 V, through 1 kohm |" in text
    assert "| vthr | vdb - 33.525 mV at every corner, through 1 kohm |" in text
    assert "| ground return to the board | 0.2 nH and 0.05 ohm in every sign-off bench; K stays above 1 " \
           "only with a return this short |" in text
    assert "clock stops on the seventh rising edge of clk after reset is released, at most 350 ns later." in text
    assert text.count(datasheet.HELD_CODE) == 2
    assert "-25.0 dBm available from 50 ohm at 2.14 GHz" in text
    assert "| calibration clock | 20 MHz |" in text
    for name in ("datasheet_sparam.png", "datasheet_nf.png", "datasheet_code.png"):
        assert (doc / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"]({name})" in text
    assert "](layout_test.png)" in text


def test_nf_plot_reads_the_noise_figure(project):
    signoff, _, _ = project
    curves = datasheet.noise_curves(signoff / "alfselfcal" / "spec" / "noise", CORNERS[:1], "nf_noise.txt")
    _, nf = curves[CORNERS[0]]
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-6)


# ---- inputs that must stop it

def untouched(doc):
    return not (doc / "datasheet.md").exists() and not list(doc.glob("datasheet_*.png"))


def test_garbled_values_fail(project, capsys):
    signoff, doc, runs = project
    shutil.copyfile(FIXTURES / "values_garbled.csv", signoff / "alfselfcal" / "spec" / "values.csv")
    assert run(signoff, doc, runs) == 1
    assert "'three' is not a number" in capsys.readouterr().err
    assert untouched(doc)


def test_missing_values_fail(project, capsys):
    signoff, doc, runs = project
    (signoff / "alfselfcal" / "spec" / "values.csv").unlink()
    assert run(signoff, doc, runs) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert untouched(doc)


def test_row_unknown_to_the_configuration_fails(project, capsys):
    signoff, doc, runs = project
    with (signoff / "alfselfcal" / "spec" / "values.csv").open("a") as handle:
        handle.write("nokit_gain,typical,1.0,dB,schematic\n")
    assert run(signoff, doc, runs) == 1
    assert "nokit_gain" in capsys.readouterr().err
    assert untouched(doc)


def test_missing_bench_file_fails(project, capsys):
    signoff, doc, runs = project
    (signoff / "alfselfcal" / "spec" / "cal" / CORNERS[-1] / "post.log").unlink()
    assert run(signoff, doc, runs) == 1
    assert "post.log: no such file" in capsys.readouterr().err
    assert untouched(doc)


def test_missing_mismatch_record_fails(project, capsys):
    signoff, doc, runs = project
    (runs / "mismatch-slow.md").unlink()
    assert run(signoff, doc, runs) == 1
    assert "mismatch-slow.md: no such file" in capsys.readouterr().err


# ---- Touchstone files of the same bench folders

def test_touchstone_from_sparam_run(project, tmp_path):
    signoff, _, _ = project
    folder = signoff / "alfselfcal" / "spec" / "sparam" / CORNERS[0]
    code, written = touchstone.write(folder, tmp_path / "ts" / "alfselfcal_test")
    assert code == CODE
    assert [path.name for path in written] == ["alfselfcal_test.s2p"]
    import skrf
    net = skrf.Network(str(written[0]))
    assert net.f[[0, -1]].tolist() == [1e8, 1e10]
    assert net.s_db[2, 1, 0] == pytest.approx(13.0, abs=1e-6)
    assert net.s[2, 0, 1] == pytest.approx(0.01)
    assert "generated by alfselfcal.touchstone" in written[0].read_text()


def test_touchstone_band_file_when_all_four_written(project, tmp_path):
    signoff, _, _ = project
    folder = signoff / "alfselfcal" / "spec" / "sparam" / CORNERS[0]
    write_wrdata(folder / "sp_band.txt",
                 ["frequency"] + [n for p in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for n in (p, p)],
                 [[2.11e9 + 0.005e9 * i, 0.2, 0.0, 4.0, 0.0, 0.01, 0.0, 0.3, 0.1] for i in range(13)])
    _, written = touchstone.write(folder, tmp_path / "alfselfcal_test")
    assert [path.name for path in written] == ["alfselfcal_test.s2p", "alfselfcal_test_band.s2p"]
    import skrf
    band = skrf.Network(str(written[1]))
    assert band.s[0, 1, 1] == pytest.approx(0.3 + 0.1j)
    assert band.s[0, 1, 0] == pytest.approx(4.0)


def test_touchstone_wrong_code_fails(project, tmp_path):
    signoff, _, _ = project
    folder = signoff / "alfselfcal" / "spec" / "sparam" / CORNERS[0]
    (folder / "sp_rb.txt").write_text(" vsup v(xtop.b4)\n 1.2 0.6\n")
    assert touchstone.main(["touchstone", str(folder), str(tmp_path / "x")]) == 1


# ---- the model's records, when runs/ holds them

def test_model_draws_from_their_record(project):
    signoff, doc, runs = project
    shutil.copyfile(FIXTURES / "model-mismatch.md", runs / "model-mismatch.md")
    (doc / "model_code_error.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    assert run(signoff, doc, runs) == 0
    text = (doc / "datasheet.md").read_text()
    assert "drawn 200 times" in text
    assert line_of(text, "| slow_cold | 3.90 |") == ["slow_cold", "3.90", "7", "97.5", "12.500", "0.110",
                                                     "12.200", "12.800"]
    assert "](model_code_error.png)" in text


def test_model_record_without_its_picture_fails(project, capsys):
    signoff, doc, runs = project
    shutil.copyfile(FIXTURES / "model-mismatch.md", runs / "model-mismatch.md")
    assert run(signoff, doc, runs) == 1
    assert "model_code_error.png: no such file" in capsys.readouterr().err


def test_power_up_hold_needs_one_ramp_and_hold():
    sheet = types.SimpleNamespace(rows=[{"name": "powerup_code", "at": {"t_up": 2e-8, "t_rel": 5.1e-7}},
                                        {"name": "powerup_function", "at": {"t_up": 2e-8, "t_rel": 5.1e-7}}])
    assert datasheet.Sheet.powerup(sheet) == (2e-8, 5.1e-7)
    sheet.rows[1]["at"] = {"t_up": 2e-8, "t_rel": 6.1e-7}
    with pytest.raises(datasheet.SheetError):
        datasheet.Sheet.powerup(sheet)
    for rows in ([{"name": "powerup_code"}], []):
        with pytest.raises(datasheet.SheetError):
            datasheet.Sheet.powerup(types.SimpleNamespace(rows=rows))
