# Trim search tests

from pathlib import Path

import pytest

from gtosc import MeasureError, trim

CASES = Path(__file__).resolve().parent / "cases"
CURVED = CASES / "trim_curved.txt"


class Counted:
    """A table read one code at a time, as the transistor runs would be, counting the runs."""

    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


def scaled(table, factor):
    return {code: factor * value for code, value in table.items()}


def closest(table, target=trim.TARGET_HZ):
    return min(table, key=lambda code: abs(table[code] - target))


# Search


def test_curved_table_finds_code_17_in_six_runs():
    # The period line through the ends points at code 14, whose neighbour 15 still runs fast. The line
    # through 15 and 63 points at 17, which runs slow, and its neighbour 16 closes the bracket.
    table = trim.read_table(CURVED)
    source = Counted(table)
    found = trim.search(source)
    print(f"runs {source.codes}, code {found.code}, {found.frequency / 1e3:.4f} kHz, error {found.error_pct:+.4f} %")
    assert source.codes == [63, 0, 14, 15, 17, 16]
    assert found.code == 17 == closest(table)
    assert found.pair == (16, 17)
    assert found.frequency == pytest.approx(32756.8)
    assert found.error_pct == pytest.approx(100 * (32756.8 - 32768) / 32768)
    assert found.step_pct == pytest.approx(100 * (33209.4 - 32756.8) / 32756.8)
    assert (found.spare_low, found.spare_high) == (17, 46)


def test_figures_name_every_code_run():
    found = trim.search(trim.read_table(CURVED), report=lambda text: None)
    figures = dict(found.figures())
    print(figures)
    assert figures["code"] == 17
    assert figures["error_pct"] == pytest.approx(0.03418, abs=1e-5)
    assert figures["error_signed_pct"] == pytest.approx(-0.03418, abs=1e-5)
    assert figures["step_pct"] == pytest.approx(1.3817, abs=1e-4)
    assert (figures["spare_low"], figures["spare_high"], figures["spare_codes"]) == (17, 46, 17)
    assert figures["runs"] == 6
    assert figures["f_code16_khz"] == pytest.approx(33.2094)
    assert [name for name in figures if name.startswith("f_code")] == [f"f_code{code}_khz" for code in (0, 14, 15, 16, 17, 63)]


def test_straight_period_line_takes_four_runs():
    # Period 25 us + 0.4 us a code: the line through the ends meets 30.5176 us at code 13.79
    table = {code: 1 / (25e-6 + 0.4e-6 * code) for code in range(64)}
    source = Counted(table)
    found = trim.search(source)
    print(f"runs {source.codes}, code {found.code}")
    assert source.codes == [63, 0, 14, 13]
    assert found.code == 14 == closest(table)


@pytest.mark.parametrize("scale", [0.9, 0.95, 1.05, 1.1, 1.2])
def test_moved_tables_find_the_closest_code(scale):
    table = scaled(trim.read_table(CURVED), scale)
    source = Counted(table)
    found = trim.search(source)
    print(f"scale {scale}: runs {source.codes}, code {found.code}")
    assert found.code == closest(table)
    assert len(source.codes) <= 8


@pytest.mark.parametrize(
    "scale, code, pair, spare",
    [
        # Code 0 runs at 29.17 kHz, below the target
        (0.7, 0, (0, 1), (0, 63)),
        # Code 63 runs at 35.20 kHz, above the target
        (1.9, 63, (62, 63), (63, 0)),
    ],
)
def test_target_beyond_an_end_takes_that_end(scale, code, pair, spare):
    source = Counted(scaled(trim.read_table(CURVED), scale))
    found = trim.search(source)
    figures = dict(found.figures())
    print(f"scale {scale}: runs {source.codes}, code {found.code}, error {found.error_pct:+.2f} %, spare {figures['spare_codes']}")
    assert source.codes == [63, 0, pair[0] if code else pair[1]]
    assert (found.code, found.pair) == (code, pair)
    assert (figures["spare_low"], figures["spare_high"], figures["spare_codes"]) == (*spare, 0)
    assert figures["step_pct"] > 0


def test_run_limit_is_a_count():
    source = Counted(trim.read_table(CURVED))
    with pytest.raises(MeasureError, match="after 5 runs"):
        trim.search(source, limit=5)
    print(f"stopped after runs {source.codes}")
    assert len(source.codes) == 5


def test_missing_code_in_a_table_fails():
    table = trim.read_table(CURVED)
    del table[14]
    with pytest.raises(MeasureError, match="code 14 has no frequency"):
        trim.search(table)


# Monotonicity


@pytest.mark.parametrize(
    "name, codes",
    [
        ("trim_bump_rising.txt", "code 14 gives 34.1390 kHz and code 15 gives 34.6164 kHz"),
        ("trim_bump_falling.txt", "code 15 gives 33.6700 kHz and code 17 gives 33.6700 kHz"),
    ],
)
def test_frequency_rising_with_the_code_fails(name, codes):
    source = Counted(trim.read_table(CASES / name))
    with pytest.raises(MeasureError, match=codes) as error:
        trim.search(source)
    print(f"{name}: runs {source.codes}: {error.value}")


def test_frequency_rising_across_the_ends_fails():
    table = trim.read_table(CURVED)
    reversed_table = {code: table[63 - code] for code in table}
    with pytest.raises(MeasureError, match="code 0 gives 18.5226 kHz and code 63 gives 41.6667 kHz"):
        trim.search(Counted(reversed_table))


def test_check_falling_on_whole_tables():
    trim.check_falling(trim.read_table(CURVED))
    for name in ("trim_bump_rising.txt", "trim_bump_falling.txt"):
        with pytest.raises(MeasureError, match="does not fall"):
            trim.check_falling(trim.read_table(CASES / name))


# Table files


def test_table_order_does_not_matter():
    rising = trim.read_table(CASES / "trim_bump_rising.txt")
    falling = trim.read_table(CASES / "trim_bump_falling.txt")
    curved = trim.read_table(CURVED)
    assert sorted(rising) == sorted(falling) == list(range(64))
    assert {code for code in curved if rising[code] != curved[code]} == {15}
    assert {code for code in curved if falling[code] != curved[code]} == {17}


def test_missing_table_fails(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(MeasureError, match=f"{path}: file not found"):
        trim.read_table(path)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no codes"),
        ("# only a comment\n", "no codes"),
        ("0 40.1\n1\n", "line 2 is not 'code frequency_khz'"),
        ("0 40.1\n1 39.8 39.7\n", "line 2 is not 'code frequency_khz'"),
        ("0 40.1\nfirst 39.8\n", "line 2 holds no code"),
        ("0 40.1\n1.5 39.8\n", "line 2 holds no code"),
        ("0 40.1\n64 39.8\n", "line 2: code 64 is not a whole number"),
        ("0 40.1\n-1 39.8\n", "line 2: code -1 is not a whole number"),
        ("0 40.1\n1 fast\n", "line 2 holds no frequency for code 1"),
        ("0 40.1\n1 failed\n", "line 2 holds no frequency for code 1"),
        ("0 40.1\n1 nan\n", "line 2 holds nan kHz"),
        ("0 40.1\n1 0\n", "line 2 holds 0.0 kHz"),
        ("0 40.1\n\n# note\n0 39.8\n", "line 4 gives code 0 a second time"),
    ],
)
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=str(path)) as error:
        trim.read_table(path)
    print(error.value)
    assert reason in str(error.value)


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# code frequency_khz\n\n0 40.1  # fastest\n  63 26.0\n")
    assert trim.read_table(path) == {0: 40100.0, 63: 26000.0}


# Sweep note


def test_note_lists_failed_codes(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / trim.SWEEP_FILE).write_text(
        "# corner = tt\n# vdd_v = 1.8\n# temp_c = 27\n# netlist = /run/cells.spice\n"
        "0 40.000000\n1 39.600000\n2 failed # clk has 1 whole periods\n3 38.800000\n"
    )
    path = tmp_path / "note.md"
    trim.note(folder, path)
    text = path.read_text()
    print(text)
    assert "| 0 | 40.0000 | 1.000 |" in text
    assert "| 1 | 39.6000 | |" in text
    assert "| 2 | failed | |" in text
    assert "| 3 | 38.8000 | |" in text
    assert "ran 4 of the 64 codes" in text
    assert "It was asked for codes 0, 1, 2 and 3 only." in text
    assert "The runs of code 2 failed" in text
    assert "tt corner, 1.8 V and 27 C" in text


def test_note_without_its_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="sweep.txt: file not found"):
        trim.note(tmp_path, tmp_path / "note.md")


def test_run_length_follows_the_runs_so_far():
    # Nothing run: the full length. One slower code: its period bounds the run. Two codes: the line.
    assert trim.stop_us(63, {}) == trim.STOP_US
    assert trim.stop_us(0, {63: 40e-6}) == 180
    assert trim.stop_us(30, {63: 40e-6, 0: 20e-6}) == round(4.5 * (20 + 20 * 30 / 63))
    assert trim.stop_us(1, {63: 40e-6, 0: 2e-6}) == trim.STOP_MIN_US


def test_run_length_for_an_estimated_period():
    assert trim.stop_for(30e-6) == 135
    assert trim.stop_for(1e-6) == trim.STOP_MIN_US
    assert trim.stop_for(1e-3) == trim.STOP_US
