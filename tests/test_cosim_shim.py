# =============================================================================
# test_cosim_shim.py  Sequencer library in d_cosim with an unset output record
# =============================================================================
"""d_cosim keeps a record of the outputs it has driven in memory that it never
sets (design notes, section 2). The aid tests/cases/realloc_fill.c makes that
memory read {ONE, STRONG} everywhere. With the project's shim the selects of
the first conversion must come out exactly as without the aid; with ngspice's
own shim, built by vlnggen from the same sources, they must not, which shows
that the aid reaches the record at all."""

import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIBRARY = os.path.join(ROOT, "build", "cosim", "alfric_cosim.so")
SOURCES = [os.path.join(ROOT, "rtl", name) for name in ("alfric_seq.sv", "alfric_cosim.sv")]
SIGNALS = ("sel_s", "sel_f", "sel_a", "valid")

# Rising and falling edges in us from the deck's comment, and valid's strobe
EXPECTED = {
    "sel_s": [0.5, 3.5, 12.5, 13.5],
    "sel_f": [3.5, 4.5, 13.5],
    "sel_a": [4.5, 5.5, 6.5, 7.5, 8.5, 9.5, 10.5, 11.5],
    "valid": [12.0, 13.0],
}


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def fill(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill")
    library = folder / "realloc_fill.so"
    subprocess.run([tool("cc"), "-O1", "-shared", "-fPIC", "-o", str(library),
                    os.path.join(CASES, "realloc_fill.c"), "-ldl"], check=True)
    return str(library)


@pytest.fixture(scope="module")
def stock_library(tmp_path_factory):
    """The same sequencer behind ngspice's own shim, as vlnggen builds it."""
    folder = tmp_path_factory.mktemp("vlnggen")
    result = subprocess.run([tool("ngspice"), "vlnggen", "--", "--top-module", "alfric_cosim",
                             *SOURCES], cwd=folder, capture_output=True, text=True, check=False)
    library = folder / ".so"
    if not library.is_file():
        pytest.fail("vlnggen built no library:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return str(library)


def edges(library, folder, preload=None):
    """Edge times in us of each output of one transient."""
    if not os.path.isfile(library):
        pytest.fail(f"{library} is missing; build it with 'make cosim'")
    output = os.path.join(folder, "edges.txt")
    with open(os.path.join(CASES, "cosim_first_rise.sp"), encoding="utf-8") as deck:
        text = deck.read().replace("LIBRARY", library).replace("OUTPUT", output)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w", encoding="utf-8") as deck:
        deck.write(text)
    environment = dict(os.environ)
    if preload:
        environment["LD_PRELOAD"] = preload
    result = subprocess.run([tool("ngspice"), "-b", path], cwd=folder, env=environment,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or not os.path.isfile(output):
        pytest.fail(f"ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}"
                    f"{result.stderr[-2000:]}")
    data = np.loadtxt(output)
    time = data[:, 0]
    found = {}
    for index, name in enumerate(SIGNALS):
        high = data[:, 2 * index + 1] > 0.5
        found[name] = [round(float(t) * 1e6, 1) for t in time[1:][high[1:] != high[:-1]]]
    return found


def test_shim_without_aid(tmp_path):
    assert edges(LIBRARY, str(tmp_path)) == EXPECTED


def test_shim_with_unset_record(tmp_path, fill):
    assert edges(LIBRARY, str(tmp_path), preload=fill) == EXPECTED


def test_aid_reaches_the_record(tmp_path, fill, stock_library):
    plain = edges(stock_library, str(tmp_path))
    filled = edges(stock_library, str(tmp_path), preload=fill)
    assert plain == EXPECTED
    assert filled["sel_s"][:2] != EXPECTED["sel_s"][:2]
