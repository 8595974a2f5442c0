import subprocess
import sys
from pathlib import Path

import pytest

from model.dds_front import HEADER, RUNS, FrontEnd, ModelError, word

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "dds_front.py"
CASES = ROOT / "tests" / "cases" / "dds_front"


def model(*args):
    return subprocess.run([sys.executable, str(MODEL), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# HAND VALUES

def test_increment_one_folds_to_a_triangle():
    front = FrontEnd()
    front.load(16, 1, 0)
    states = front.run(16 + 5 + 512 + 2)

    # the new word shows seven clk edges after the cfg_clk edge, in cycle 22
    expected = [0] * 22 + list(range(1, 256)) + list(range(255, -1, -1)) + [0, 1]
    assert [state.triangle for state in states] == expected
    assert all(state.mode == 0 for state in states)


def test_increments_file_opens_with_the_triangle_of_increment_one():
    words = [int(line, 16) for line in (CASES / "increments.hex").read_text().splitlines()[1:]]
    # mode rises with triangle 1, the first word of the new phase
    assert words[:70] == [0] * 70
    assert words[70:582] == [0x100 | value for value in list(range(1, 256)) + list(range(255, -1, -1)) + [0]]


def test_phase_after_a_load_of_511():
    front = FrontEnd()
    front.load(16, 511, 1)
    states = front.run(26)

    assert [state.phase for state in states[16:26]] == [0, 0, 0, 511, 510, 509, 508, 507, 506, 505]
    assert [word(state) for state in states[19:26]] == [0x000, 0x000, 0x000, 0x100, 0x101, 0x102, 0x103]


def test_second_word_takes_over_four_cycles_later():
    front = FrontEnd(cfg_period=4)
    front.load(16, 1, 0)
    front.load(20, 2, 1)
    states = front.run(30)

    assert [state.phase for state in states[17:26]] == [0, 0, 1, 2, 3, 4, 6, 8, 10]
    assert [word(state) for state in states[21:30]] == [0x000, 0x001, 0x002, 0x003, 0x004, 0x106, 0x108, 0x10a, 0x10c]


# LIMITS

def test_largest_word_is_taken():
    front = FrontEnd()
    front.load(16, 511, 0)
    assert front.loads == [(16, 511, 0)]


@pytest.mark.parametrize("value", [512, -1, 1.5, "1"])
def test_word_out_of_range_is_refused(value):
    with pytest.raises(ModelError, match="does not fit"):
        FrontEnd().load(16, value, 0)


def test_mode_other_than_a_bit_is_refused():
    with pytest.raises(ModelError, match="not a bit"):
        FrontEnd().load(16, 3, 2)


def test_load_four_periods_after_the_last_is_taken():
    front = FrontEnd(cfg_period=1)
    front.load(16, 3, 0)
    front.load(20, 5, 1)
    assert len(front.loads) == 2


def test_load_three_periods_after_the_last_is_refused():
    front = FrontEnd(cfg_period=1)
    front.load(16, 3, 0)
    with pytest.raises(ModelError, match="needs 4 to cross"):
        front.load(19, 5, 1)


def test_load_off_the_cfg_clk_edges_is_refused():
    with pytest.raises(ModelError, match="not on a cfg_clk edge"):
        FrontEnd().load(20, 5, 1)


def test_reset_released_beside_a_cfg_clk_edge_is_refused():
    with pytest.raises(ModelError, match="where a cfg_clk edge falls"):
        FrontEnd().reset(0, 15)


def test_events_out_of_order_are_refused():
    front = FrontEnd()
    front.load(48, 5, 1)
    with pytest.raises(ModelError, match="comes before"):
        front.reset(47, 60)


# RESETS

def test_configuration_domain_acts_on_the_third_cfg_clk_edge_after_release():
    front = FrontEnd()
    front.reset(0, 20)
    front.load(32, 0x11, 1)
    front.load(48, 0x22, 1)
    front.load(64, 0x33, 0)
    words = [word(state) for state in front.run(80)]
    assert words[:70] == [0] * 70
    assert words[70:74] == [0x033, 0x066, 0x099, 0x0cc]


def test_word_written_while_clk_is_stopped_loads_after_the_restart():
    front = FrontEnd()
    front.reset(0, 20, stopped=True)
    front.load(21, 0x0d3, 1)
    words = [word(state) for state in front.run(40)]

    # clk edges 21 and 22 release the clk domain, and edge 23 is the first that sees the flag
    assert words[:29] == [0] * 29
    assert words[29:32] == [0x1d3, 0x159, 0x179]


@pytest.mark.parametrize("asserted", [16, 17, 18])
def test_reset_around_the_take_clears_the_word(asserted):
    front = FrontEnd()
    front.load(16, 0x40, 1)
    front.reset(asserted, asserted + 4)
    states = front.run(asserted + 60)
    assert [word(state) for state in states[asserted:]] == [0] * 60
    assert [state.phase for state in states[asserted:]] == [0] * 60


# BENCH RUNS

def test_reset_run_drops_the_load_in_flight():
    front, cycles = RUNS["reset"]()
    words = [word(state) for state in front.run(cycles)]

    assert all(value == 0 for value in words[200:326])
    assert words[326] == 0x0c6
    assert (256, 0x1f0, 1) in front.loads
    assert all(value == 0 for value in words[400:486])
    assert words[486] == 0x15d


def test_phases_run_starts_every_load_with_a_word_not_zero():
    front, cycles = RUNS["phases"]()
    words = [word(state) for state in front.run(cycles)]
    assert len(front.loads) == 10
    for cycle, _, _ in front.loads:
        assert all(value == 0 for value in words[cycle - 16:cycle + 6])
        assert words[cycle + 6] != 0


def test_committed_files_match_the_model(tmp_path):
    result = model("--out", tmp_path)
    assert result.returncode == 0, result.stderr

    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.hex"))
    assert written == committed == sorted(f"{name}.hex" for name in RUNS)
    for name in written:
        text = (tmp_path / name).read_text()
        assert text.splitlines()[0] == HEADER
        assert text == (CASES / name).read_text(), name


# FAILURES

@pytest.mark.parametrize("args", [[], ["--out"], ["--out", ""], ["--out", "x", "--depth", "3"], ["x"]])
def test_missing_or_garbled_argument_fails(args):
    result = model(*args)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_output_folder_that_is_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    result = model("--out", taken)
    assert result.returncode == 1
    assert "is not a directory" in result.stderr
    assert taken.read_text() == "not a folder\n"


def test_output_folder_under_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("not a folder\n")
    result = model("--out", taken / "cases")
    assert result.returncode == 1
    assert "dds_front model:" in result.stderr
