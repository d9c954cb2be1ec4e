import shutil

import pytest

from fatcasc import spice

BODY = ".control\nprint 1\n.endc"
SLEEP = shutil.which("sleep")  # before the fixture empties PATH


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a shell script named ngspice alone on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))

    def install(script):
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script + "\n")
        path.chmod(0o755)
    return install


# CONTROL
def test_fake_run_gives_its_figure(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'")
    assert spice.run(tt, BODY, [], tmp_path / "run").figures == {"gain_db": 1.25}


# FAILURES
def test_missing_ngspice_raises(fake_ngspice, tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(tt, BODY, [], tmp_path / "run")


def test_time_out_raises(fake_ngspice, tmp_path, tt):
    fake_ngspice(f"exec {SLEEP} 30")
    with pytest.raises(spice.SpiceError, match="timed out after 1 s"):
        spice.run(tt, BODY, [], tmp_path / "run", limit=1)


def test_exit_code_without_error_line_raises(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'\nexit 3")
    with pytest.raises(spice.SpiceError, match="exit code 3"):
        spice.run(tt, BODY, [], tmp_path / "run")


def test_error_line_with_exit_zero_raises(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'\necho 'Error: no such vector outq'")
    with pytest.raises(spice.SpiceError, match="no such vector outq"):
        spice.run(tt, BODY, [], tmp_path / "run")


def test_error_after_undecodable_bytes_raises(fake_ngspice, tmp_path, tt):
    fake_ngspice("printf 'Undefined parameter [\\271v]\\n'\necho 'ERROR: fatal error in ngspice'")
    with pytest.raises(spice.SpiceError, match=r"failed at tt: Undefined parameter \[\ufffdv\]"):
        spice.run(tt, BODY, [], tmp_path / "run")


def test_figure_beside_undecodable_bytes_is_read(fake_ngspice, tmp_path, tt):
    fake_ngspice("printf 'note \\271\\n'\necho 'gain_db = 1.25'")
    assert spice.run(tt, BODY, [], tmp_path / "run").figures == {"gain_db": 1.25}


# FIGURES A CALLER NEEDS
def test_run_printing_keeps_a_full_run(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'\necho 'bw_ghz = 22.5'")
    assert spice.run_printing(tt, BODY, [], ["gain_db", "bw_ghz"], tmp_path / "run") == {"gain_db": 1.25,
                                                                                          "bw_ghz": 22.5}


def test_run_printing_needs_every_name(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'")
    with pytest.raises(spice.SpiceError, match="printed no bw_ghz"):
        spice.run_printing(tt, BODY, [], ["gain_db", "bw_ghz"], tmp_path / "run")


# A POOL OF RUNS
def test_run_all_keys_results_by_label(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'gain_db = 1.25'")
    found = spice.run_all([(tt, BODY, [], None, None)] * 2, tmp_path, ["first", "second"], jobs=1)
    assert list(found) == ["first", "second"] and found["second"].figures == {"gain_db": 1.25}


def test_run_all_names_the_failed_run(fake_ngspice, tmp_path, tt):
    fake_ngspice("echo 'Error: no such vector outq'")
    with pytest.raises(spice.SpiceError, match="^second: ngspice failed"):
        spice.run_all([(tt, BODY, [], None, None)] * 2, tmp_path, ["second", "third"], jobs=1)


@pytest.mark.parametrize("labels", [["only"], ["same", "same"]])
def test_run_all_needs_one_label_a_run(tmp_path, tt, labels):
    with pytest.raises(spice.SpiceError, match="different labels"):
        spice.run_all([(tt, BODY, [], None, None)] * 2, tmp_path, labels)
