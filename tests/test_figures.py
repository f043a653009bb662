import pytest

from krespur.figures import FigureError, last_match, read_count, read_number


def test_count_known_answer():
    log = "fb rises 4999, periods checked 2851\nfailures = 0\n- divider_tb.sv:197: $finish\n"
    assert read_count(log, "failures") == 0
    assert read_count("  reset_unknowns = 17  \n", "reset_unknowns") == 17


@pytest.mark.parametrize("log", [
    "",
    "the bench checked nothing\n",
    "failures: 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 of 12\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_garbled_or_missing(log):
    with pytest.raises(FigureError):
        read_count(log, "failures")


def test_count_takes_whole_name():
    with pytest.raises(FigureError):
        read_count("phase_failures = 0\n", "failures")


def test_number():
    assert read_number("setup_slack_ns = -0.0125\n", "setup_slack_ns") == pytest.approx(-0.0125)
    with pytest.raises(FigureError):
        read_number("setup_slack_ns = INF\n", "setup_slack_ns")


def test_last_match():
    log = "Number of violations = 23.\nNumber of violations = 0.\n"
    assert last_match(log, r"violations = (\S+?)\.?$", "count") == 0
    with pytest.raises(FigureError):
        last_match("nothing here\n", r"violations = (\S+?)\.?$", "count")
