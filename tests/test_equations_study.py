import importlib.util
from pathlib import Path

import pytest

from fatcasc import spice

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("equations_rx_amp", ROOT / "studies" / "equations_rx_amp.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

PRINTED = {"ac": {"gain_db": 13.5, "bw_ghz": 28.3, "peaking_db": 0.06}, "op": {"icc_ma": 7.7}}


def pool_printing(printed):
    """A stand-in for spice.run_many whose runs print the given figures, ac and op in turn."""
    def run_many(runs, top, jobs=None):
        results = []
        for index, _ in enumerate(runs):
            found = printed["ac" if index % 2 == 0 else "op"]
            results.append(found if isinstance(found, Exception) else spice.Result(dict(found), "", Path(top)))
        return results
    return run_many


# BENCH FIGURES
def test_each_corner_gets_both_benches(monkeypatch, tt):
    monkeypatch.setattr(study.spice, "run_many", pool_printing(PRINTED))
    assert study.simulated([tt]) == {"tt": {**PRINTED["ac"], **PRINTED["op"]}}


@pytest.mark.parametrize("bench, figure", [("ac", "bw_ghz"), ("op", "icc_ma")])
def test_missing_figure_fails(monkeypatch, tt, bench, figure):
    printed = {name: dict(values) for name, values in PRINTED.items()}
    del printed[bench][figure]
    monkeypatch.setattr(study.spice, "run_many", pool_printing(printed))
    with pytest.raises(spice.SpiceError, match=f"{bench} at tt printed no {figure}"):
        study.simulated([tt])


def test_failed_run_fails(monkeypatch, tt):
    printed = dict(PRINTED, op=spice.SpiceError("ngspice failed at tt: Error: no such vector"))
    monkeypatch.setattr(study.spice, "run_many", pool_printing(printed))
    with pytest.raises(spice.SpiceError, match="op at tt: ngspice failed"):
        study.simulated([tt])
