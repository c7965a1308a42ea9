# Simulation figure reader tests
import pytest

from measure.sim_log import read_figure
from measure.spectrum import MeasurementError

LOG = """logic testbench: 9 cases
logic testbench: FAIL case 3: comparator 1 code 20, ideal 18.50
logic testbench: done, 387 checks
failures = 2
unknown_outputs = 0
"""


def test_reads_the_figure():
    assert read_figure(LOG, "failures", integer=True) == 2
    assert read_figure(LOG, "unknown_outputs", integer=True) == 0
    assert read_figure("worst_slack_ns = -0.125\n", "worst_slack_ns") == -0.125


def test_name_must_match_whole():
    assert read_figure("unknown_failures = 7\nfailures = 1\n", "failures", integer=True) == 1


@pytest.mark.parametrize("text", [
    "logic testbench: done, 387 checks\n",
    "",
    "failures = 2\nfailures = 0\n",
    "failures = two\n",
    "failures = 2.5\n",
    "failures =\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(MeasurementError):
        read_figure(text, "failures", integer=True)


def test_non_number_fails():
    with pytest.raises(MeasurementError):
        read_figure("worst_slack_ns = nan\n", "worst_slack_ns")
