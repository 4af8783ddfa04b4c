import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

OUTPUT = """row access_time, met on the schematic: 2.4841 ns (at most 5) at ss temp=85.0 vdd=1.62
Not a sign-off. Schematic of timing and 6 more; runs in build/crossings/access/spec
"""

LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 2494
ready_at_first      =  1.620000e+00
access_ns = 3.1
access_ns = 2.4841
split_min_mv = 1620.7
read_errors = 0
Note: Simulation executed from .control section
"""


def test_figures_of_the_run_log():
    figures = crossings.parse_figures(LOG, "access")
    assert figures["access_ns"] == pytest.approx(2.4841)
    assert figures["ready_at_first"] == pytest.approx(1.62)
    assert figures["split_min_mv"] == pytest.approx(1620.7)
    assert figures["read_errors"] == 0
    assert "TEMP" not in figures
    assert crossings.row_verdicts(OUTPUT) == [OUTPUT.splitlines()[0]]


@pytest.mark.parametrize("text", ["", "Note: Simulation executed from .control section\n",
                                  LOG.replace("access_ns = 2.4841", "access_ns = fast")])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        crossings.parse_figures(text, "access")


def test_table_refuses_a_missing_figure():
    entry = ("access", "decoder", ["access_ns", "split_min_mv"])
    result = ({"access_ns": 2.5}, [])
    with pytest.raises(ValueError):
        crossings.table([(entry, crossings.CROSSINGS[0], result)])


def test_table_keeps_each_figure_with_its_crossing():
    entry = ("access", "decoder", ["access_ns"])
    results = [(entry, crossings.CROSSINGS[0], ({"access_ns": 2.0}, [])),
               (entry, crossings.CROSSINGS[2], ({"access_ns": 1.0}, ["row access_time, met"]))]
    text = crossings.table(results).splitlines()
    first = text.index("     - ss, -40 C, 1.98 V (slow and cold at high supply)")
    assert text[first + 1] == "     - access_ns = 2"
    second = text.index("     - ff, 85 C, 1.62 V (fast and hot at low supply)")
    assert text[second + 1] == "     - access_ns = 1"
    assert text[second + 2] == "     - row access_time, met"
