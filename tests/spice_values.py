"""SPICE numbers with scale suffixes, and element values and bench runs of the stand-ins in tests/cases."""

import re
from pathlib import Path

from fatcasc import kit, spice

CASES = Path(__file__).resolve().parent / "cases"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


def number(text):
    """A SPICE number such as 50f or 1.2meg in SI units. Anything else raises ValueError."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def element(case, name, cell=None):
    """The value of one element of a stand-in, inside the subcircuit cell if one is named, in SI units."""
    inside = cell is None
    for line in (CASES / f"{case}.spice").read_text().splitlines():
        fields = line.split()
        if cell is not None and fields[:2] == [".subckt", cell]:
            inside = True
        elif cell is not None and fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].lower() == name.lower():
            return number(fields[-1])
    raise KeyError(f"{name} is not in {cell or 'any cell'} of {case}")


def bench_figures(bench, case, folder, corner, **params):
    """Figures of benches/BENCH.sp on the stand-in tests/cases/CASE.spice, with its parameters set."""
    body = spice.deck_body(kit.ROOT / "benches" / f"{bench}.sp")
    return spice.run(corner, body, [CASES / f"{case}.spice"], folder, params=params or None).figures


def broken_run_log(folder, corner, bench, case, target, old, new):
    """The log of a bench run on its stand-in with old replaced by new in one of them (target "bench" or "case").
    The run must raise SpiceError. The log is read whole, because on a garbled line ngspice sometimes first names
    a parameter that is not in the deck (seen once in 16 runs as [bov]) before its fatal error."""
    texts = {"bench": Path(bench).read_text(), "case": Path(case).read_text()}
    if old not in texts[target]:
        raise ValueError(f"{old!r} is not in the {target}")
    texts[target] = texts[target].replace(old, new)
    (folder / Path(bench).name).write_text(texts["bench"])
    (folder / Path(case).name).write_text(texts["case"])
    try:
        spice.run(corner, spice.deck_body(folder / Path(bench).name), [folder / Path(case).name], folder / "run")
    except spice.SpiceError:
        return (folder / "run" / "run.log").read_text()
    raise AssertionError(f"the {target} with {new!r} for {old!r} ran without an error")


def stand_in_runs(folders, corner, bench, case, settings):
    """A function from a setting's name to the Result of the bench on its stand-in with that setting's parameters,
    each run once in a folder of its own from folders (pytest's tmp_path_factory)."""
    found = {}

    def result(setting):
        if setting not in found:
            found[setting] = spice.run(corner, spice.deck_body(bench), [case], folders.mktemp(setting),
                                       params=settings[setting])
        return found[setting]
    return result
