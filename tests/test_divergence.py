"""The SAFF reproducer must keep diverging with the kit as installed.

The whole-loop rows stand pending on this simulator fault. The day that
ngspice or the kit's PSP build stops diverging, this test fails, and the
whole-loop rows must be taken up again.
"""

import pytest

from golvec import repro


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    return repro.run_all(tmp_path_factory.mktemp("repro"))


def test_twelve_distinct_runs():
    names = [case.name for case in repro.cases()]
    assert len(names) == 12 == len(set(names))


def test_every_reproducer_run_stops(outcomes):
    completed = [outcome.case.name for outcome in outcomes if outcome.completed]
    assert completed == [], f"reproducer no longer diverges in {completed}"
    assert all(outcome.stopped for outcome in outcomes)
    assert all(0 < outcome.last_time < outcome.case.tstop for outcome in outcomes)


def test_parse_rejects_a_log_without_end_time():
    with pytest.raises(ValueError):
        repro.parse(repro.cases()[0], "ngspice crashed before the control block\n")


def test_parse_reads_completed_and_stopped_runs():
    case = repro.cases()[0]
    done = repro.parse(case, f"last_time = {case.tstop:.6e}\n")
    assert done.completed and not done.stopped
    stop = repro.parse(case, "doAnalyses: TRAN:  Timestep too small; time = 3.8e-07\n"
                             "last_time = 3.86111E-07\n")
    assert stop.stopped and not stop.completed
