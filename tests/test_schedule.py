"""Frame schedule of the decks against the sequencer."""

import pytest

from pomir import schedule


def test_the_decks_schedule_matches_the_sequencer():
    print("checking benches/schedule.sp against rtl/pomir_sequencer.sv")
    frame = schedule.check()
    period = frame["clock_period"]
    assert period == pytest.approx(4e-6)
    assert frame["t_m2"] - frame["t_m1_end"] == pytest.approx(frame["gap"] * period)
    assert frame["t_m3_next"] - frame["t_m3"] == pytest.approx(250 * period)
    assert frame["t_read"] - frame["t_valid"] == pytest.approx(19.5e-6)


def test_times_are_read_with_their_suffixes(tmp_path):
    deck = tmp_path / "schedule.sp"
    deck.write_text(".param start_a=3 start_b=5 cal=2 gap=1 drive=7 settle_start=4 settle=1 settle_level=2\n"
                    ".param clock_period=2u\n"
                    ".param t_m3={10u + (start_a + start_b) * clock_period}\n.param t_read={t_m3 + 0.5m}\n")
    frame = schedule.read(deck)
    assert frame["t_m3"] == pytest.approx(26e-6)
    assert frame["t_read"] == pytest.approx(526e-6)


def test_a_count_unlike_the_sequencers_is_refused():
    frame = schedule.read() | {"start_b": schedule.read()["start_b"] + 1}
    with pytest.raises(schedule.ScheduleError, match="start_b"):
        schedule.check(frame)
    with pytest.raises(schedule.ScheduleError, match="DRIVE"):
        schedule.check(counts={name: value for name, value in schedule.sequencer_counts().items() if name != "DRIVE"})


def test_a_missing_or_garbled_schedule_fails(tmp_path):
    with pytest.raises(schedule.ScheduleError, match="can't read"):
        schedule.read(tmp_path / "absent.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".param start_a={__import__('os')}\n")
    with pytest.raises(schedule.ScheduleError):
        schedule.read(garbled)
    short = tmp_path / "short.sp"
    short.write_text(".param start_a=3\n")
    with pytest.raises(schedule.ScheduleError, match="sets no"):
        schedule.read(short)
