import numpy as np
import pytest

from fatcasc import cli, views

SAMPLES = 30  # the psrr row's


def write_run(top, corner="tt", seeds=range(1, SAMPLES + 1), text=None):
    freq = np.logspace(6, 9, 7)
    for seed in seeds:
        folder = top / "spec" / "psrr" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        rows = [f"{f:.6e} {40 + seed + np.log10(f):.6e} {f:.6e} {12.0:.6e}" for f in freq]
        (folder / "psrr.txt").write_text(text if text is not None else "\n".join(rows) + "\n")
    return top


def test_every_sample_is_read(tmp_path):
    curves = views.psrr_curves(write_run(tmp_path))
    assert sorted(curves) == list(range(1, SAMPLES + 1))
    freq, psrr, cm_psr = curves[3]
    assert psrr[0] == pytest.approx(49.0) and cm_psr[-1] == pytest.approx(12.0) and freq[-1] == pytest.approx(1e9)


def test_other_corner_is_left_alone(tmp_path):
    write_run(tmp_path)
    write_run(tmp_path, corner="slow_hot", seeds=[1])
    assert len(views.psrr_curves(tmp_path)) == SAMPLES


def test_picture_is_drawn(tmp_path):
    write_run(tmp_path / "run")
    assert cli.main(["view", "psrr", "--run", str(tmp_path / "run"), "--output", str(tmp_path / "p.png")]) == 0
    assert (tmp_path / "p.png").stat().st_size > 1000


# BROKEN RUNS
def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, seeds=range(1, SAMPLES))
    with pytest.raises(views.ViewError, match=f"missing \\[{SAMPLES}\\]"):
        views.psrr_curves(tmp_path)


def test_extra_sample_fails(tmp_path):
    write_run(tmp_path, seeds=range(1, SAMPLES + 2))
    with pytest.raises(views.ViewError, match=f"unexpected \\[{SAMPLES + 1}\\]"):
        views.psrr_curves(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(views.ViewError, match="run signoff first"):
        views.psrr_curves(tmp_path)


@pytest.mark.parametrize("text", ["1e6 40 1e6\n1e7 41 1e7\n", "1e6 40 1e6 12\n1e7 nan 1e7 12\n",
                                  "1e6 40 1e6 12\n1e7 4O 1e7 12\n", "1e6 40 1e6 12\n", "",
                                  "1e7 40 1e7 12\n1e6 41 1e6 12\n"],
                         ids=["three_columns", "nan", "letter", "one_line", "empty", "falling"])
def test_garbled_curve_fails(tmp_path, text):
    write_run(tmp_path, seeds=range(1, SAMPLES + 1), text=text)
    with pytest.raises(views.ViewError):
        views.psrr_curves(tmp_path)


def test_no_picture_from_a_missing_run(tmp_path, capsys):
    assert cli.main(["view", "psrr", "--run", str(tmp_path), "--output", str(tmp_path / "p.png")]) == 2
    assert "run signoff first" in capsys.readouterr().err
    assert not (tmp_path / "p.png").exists()
