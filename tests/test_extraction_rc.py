# ---------------------------------------------------------------------------------------
# test_extraction_rc.py  the c and rc runs side by side
# ---------------------------------------------------------------------------------------
import pytest

from alfselfcal import extraction_rc

SPARAM = "code = {code}\ns21_min_db = {low}\ns21_max_db = 13.2\ns11_max_db = -15.0\nk_min = 3.0\ndelta_max = 0.93\n"
NOISE = "code = {code}\ncode set {code}, read back {code}\nnf_db = {nf}\n"


def runs(folder, low=12.9, nf=2.6, code=16, corners=("typical", "fast_hot")):
    for corner in corners:
        for bench, text in (("sparam", SPARAM.format(code=code, low=low)), ("noise", NOISE.format(code=code, nf=nf))):
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "post.log").write_text(text)
    return str(folder)


def test_within(tmp_path, capsys):
    extraction_rc.main(["x", runs(tmp_path / "c"), runs(tmp_path / "rc", low=12.95, nf=2.65, code=17)])
    out = capsys.readouterr().out
    assert "| typical | code | 16 | 17 | 1 |" in out
    assert "largest NF or S21 difference: 0.050 dB, within 0.1 dB" in out


def test_outside(tmp_path, capsys):
    extraction_rc.main(["x", runs(tmp_path / "c"), runs(tmp_path / "rc", nf=2.75)])
    assert "0.150 dB, outside 0.1 dB" in capsys.readouterr().out


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="did not finish"):
        extraction_rc.main(["x", runs(tmp_path / "c"), runs(tmp_path / "rc", corners=("typical",))])


def test_missing_figure_fails(tmp_path):
    rc = runs(tmp_path / "rc")
    log = tmp_path / "rc" / "spec" / "noise" / "fast_hot" / "post.log"
    log.write_text("code = 16\n")
    with pytest.raises(SystemExit, match="no nf_db"):
        extraction_rc.main(["x", runs(tmp_path / "c"), rc])
