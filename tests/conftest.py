import copy
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone tests its own code.
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from fatcasc import kit  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice (about a second a run)")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def committed_point():
    return rx_amp.read(ROOT / "designs" / "rx_amp.toml")


@pytest.fixture
def point(committed_point):
    return copy.deepcopy(committed_point)


@pytest.fixture(scope="session")
def tt():
    return kit.corner("rx_amp", "tt")


@pytest.fixture(scope="session")
def schematic(tmp_path_factory, committed_point):
    """The committed design point's subcircuit, netlisted afresh."""
    cell = tmp_path_factory.mktemp("schematic") / "rx_amp.spice"
    cell.write_text(rx_amp.subcircuit(committed_point))
    return cell
