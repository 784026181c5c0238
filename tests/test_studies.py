import pytest

from spryflash.layout.comparator import Comparator
from spryflash.studies import kickback
from spryflash.studies.sr_state import StudyError, netlist, parse


def log(t_end, tb_end):
    return f"t_end               =  {t_end}\ntb_end              =  {tb_end}\n"


def test_decision_read_back():
    assert parse(log(1.51, 0.29)) == 1
    assert parse(log(0.29, 1.51)) == 0


def test_undecided_outputs_fail():
    with pytest.raises(StudyError, match="complementary"):
        parse(log(1.49, 0.0))
    with pytest.raises(StudyError, match="complementary"):
        parse(log(0.0, 1.49))
    with pytest.raises(StudyError, match="complementary"):
        parse(log(1.8, 1.8))


def test_missing_or_garbled_output_fails():
    with pytest.raises(StudyError, match="no tb_end"):
        parse("t_end = 1.8\n")
    with pytest.raises(StudyError, match="not a number"):
        parse("t_end = failed\ntb_end = 0\n")


def test_direct_netlist_drops_the_buffers():
    top = Comparator("narrow")
    direct, buffered = netlist(top, True), netlist(top, False)
    assert "xbufa1" not in direct and "xbufa1" in buffered
    assert "xnandt OA TB T VDD VSS" in direct
    assert "xnandt SA TB T VDD VSS" in buffered


# TRIP POINT SEARCH

def fake_comparator(monkeypatch, trip, sense=1):
    def decide(folder, top, tap, offset, **sources):
        return int((offset > trip) == (sense > 0))
    monkeypatch.setattr(kickback, "decide", decide)


def test_trip_point_found(monkeypatch):
    fake_comparator(monkeypatch, 0.0123)
    assert kickback.trip_point(None, None, 0.95) == pytest.approx(0.0123, abs=kickback.RESOLUTION)
    fake_comparator(monkeypatch, -0.0456)
    assert kickback.trip_point(None, None, 0.95) == pytest.approx(-0.0456, abs=kickback.RESOLUTION)


def test_trip_point_outside_bracket_fails(monkeypatch):
    fake_comparator(monkeypatch, kickback.SEARCH_SPAN + 0.001)
    with pytest.raises(StudyError, match="outside"):
        kickback.trip_point(None, None, 0.95)
    fake_comparator(monkeypatch, -kickback.SEARCH_SPAN - 0.001)
    with pytest.raises(StudyError, match="outside"):
        kickback.trip_point(None, None, 0.95)


def test_trip_point_wrong_sense_or_stuck_fails(monkeypatch):
    fake_comparator(monkeypatch, 0.0, sense=-1)
    with pytest.raises(StudyError, match="outside"):
        kickback.trip_point(None, None, 0.95)
    monkeypatch.setattr(kickback, "decide", lambda *arguments, **keywords: 0)
    with pytest.raises(StudyError, match="outside"):
        kickback.trip_point(None, None, 0.95)
