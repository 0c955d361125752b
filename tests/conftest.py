import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def noise_benches(tmp_path_factory):
    """The noise bench at tt and a temperature, run once a session for every test file that reads it:
    noise_benches(27) gives the design, the run's folder, what tisko.noise found there and the netlists."""
    from tisko import netlist, noise, record
    from tisko.checks import vtc

    runs = {}

    def at(temp):
        if temp not in runs:
            netlists = tmp_path_factory.mktemp("netlist")
            design = record.load()
            netlist.write(design, netlists)
            folder = tmp_path_factory.mktemp("noise")
            found = noise.noise_run(vtc.bench_deck("noise", netlists, "tt", temp), design, 1.0, folder)
            runs[temp] = {"design": design, "folder": folder, "found": found, "netlists": netlists}
        return runs[temp]

    return at
