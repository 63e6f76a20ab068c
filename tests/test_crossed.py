# ------------------------------------------------------------------------------
# test_crossed.py  figures, verdicts and decks of the crossed-corner runs
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

LOCKED = crossed.locked_corners(ROOT / "signoff" / "drole.limits.toml")


def block(name):
    return next(item for item in crossed.BLOCKS if item.name == name)


def corner(name):
    return next(item for item in crossed.CORNERS if item.name == name)


def limit(block_name, figure):
    return next(item for item in block(block_name).limits if item.figure == figure)


def run_of(tmp_path, block_name, log_text, failure=""):
    log = tmp_path / "run.log"
    log.write_text(log_text)
    return crossed.Run(block(block_name), corner("slow_cold"), "test", log, failure=failure)

# ------------------------------------------------------------------------------
# reading figures
# ------------------------------------------------------------------------------


def test_divider_log_known_figures():
    text = (CASES / "crossed_divider.log").read_text()
    values = crossed.read_figures(text, ["spacing_error_ps", "lat_delay_max_ps", "vce_max", "tck"])
    assert values["spacing_error_ps"] == [pytest.approx(0.227)]
    assert values["lat_delay_max_ps"] == [pytest.approx(247.102)]
    assert values["vce_max"] == [pytest.approx(1.56658)]
    assert values["tck"] == [pytest.approx(9.460238e-9)]


def test_measure_lines_with_at_read_as_figures():
    values = crossed.read_figures((CASES / "crossed_bias.log").read_text(),
                                  ["vce_max", "restart_ns", "lv_max"])
    assert values == {"vce_max": [1.3125], "restart_ns": [124.0], "lv_max": [1.205]}


def test_only_wanted_names_are_read():
    values = crossed.read_figures((CASES / "crossed_divider.log").read_text(), ["spacing_error_ps"])
    assert list(values) == ["spacing_error_ps"]


def test_garbled_number_fails():
    with pytest.raises(crossed.CrossedError, match="inl_ps"):
        crossed.read_figures((CASES / "crossed_garbled.log").read_text(), ["inl_ps"])


def test_nan_fails():
    with pytest.raises(crossed.CrossedError, match="nan"):
        crossed.read_figures((CASES / "crossed_nan.log").read_text(), ["inl_ps"])


def test_empty_log_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.read_figures("", ["inl_ps"])


def test_stall_is_fatal():
    lines = crossed.fatal_lines((CASES / "crossed_stalled.log").read_text())
    assert any("Timestep too small" in line for line in lines)
    assert any("aborted" in line for line in lines)


def test_clean_log_has_no_fatal_line():
    assert crossed.fatal_lines((CASES / "crossed_divider.log").read_text()) == []

# ------------------------------------------------------------------------------
# verdicts
# ------------------------------------------------------------------------------


def test_upper_limit_known_answer():
    inl = limit("interp", "inl_ps")
    assert crossed.judge(inl, [4.0]) == (4.0, "pass")
    assert crossed.judge(inl, [8.0]) == (8.0, "pass")
    assert crossed.judge(inl, [16.0]) == (16.0, "miss")


def test_lower_limit_is_not_swapped():
    tail = limit("frontend", "vic_tail")
    assert crossed.judge(tail, [0.123]) == (0.123, "miss")
    assert crossed.judge(tail, [0.246]) == (0.246, "pass")


@pytest.mark.parametrize("values", [[1.2, 1.5], [1.5, 1.2]])
def test_worst_of_an_upper_limit_in_both_orders(values):
    assert crossed.judge(limit("interp", "vce_max"), values) == (1.5, "pass")


@pytest.mark.parametrize("values", [[0.12, 0.3], [0.3, 0.12]])
def test_worst_of_a_lower_limit_in_both_orders(values):
    assert crossed.judge(limit("frontend", "vic_tail"), values) == (0.12, "miss")


@pytest.mark.parametrize("values", [[240.0, 270.0], [270.0, 240.0]])
def test_worst_of_a_range_in_both_orders(values):
    both = crossed.Limit("lat_delay_ps", 235.0, 265.0, "test")
    assert crossed.judge(both, values) == (270.0, "miss")


def test_missing_figure_has_no_verdict():
    assert crossed.judge(limit("interp", "inl_ps"), []) == (None, "no figure")


def test_stalled_run_gives_no_figure(tmp_path):
    rows = crossed.rows_of(run_of(tmp_path, "latch", (CASES / "crossed_stalled.log").read_text()))
    assert len(rows) == len(block("latch").limits)
    assert all(row.value is None and row.verdict.startswith("run failed") for row in rows)


def test_garbled_run_gives_no_figure(tmp_path):
    rows = crossed.rows_of(run_of(tmp_path, "interp", (CASES / "crossed_garbled.log").read_text()))
    assert all(row.verdict.startswith("run failed") for row in rows)


def test_clean_run_judges_every_limit(tmp_path):
    rows = crossed.rows_of(run_of(tmp_path, "divider", (CASES / "crossed_divider.log").read_text()))
    verdicts = {row.figure: row.verdict for row in rows}
    assert verdicts["spacing_error_ps"] == "pass"
    assert verdicts["vbe_reverse_max"] == "pass"
    assert set(verdicts.values()) == {"pass"}


def test_post_script_figures_are_read_beside_the_deck(tmp_path):
    run = run_of(tmp_path, "interp", "inl_ps = 1.5\nbackward_steps = 0\n")
    run.post = tmp_path / "post.log"
    run.post.write_text("vce_max = 1.2\nvbe_reverse_max = 0.1\nlv_max = 1.4\n")
    verdicts = {row.figure: (row.value, row.verdict) for row in crossed.rows_of(run)}
    assert verdicts["lv_max"] == (1.4, "miss")
    assert verdicts["vce_max"] == (1.2, "pass")
    assert verdicts["inl_ps"] == (1.5, "pass")


def test_written_interp_deck_takes_the_benchs_post_script():
    configuration = ROOT / "signoff" / "drole.toml"
    assert crossed.post_command("interp", configuration).endswith("benches/interp_post.py")
    assert crossed.post_command("latch", configuration) == ""
    assert crossed.post_command("", configuration) == ""
    with pytest.raises(crossed.CrossedError):
        crossed.post_command("nokit_bench", configuration)


def test_post_script_runs_in_the_written_folder(tmp_path):
    run = run_of(tmp_path, "interp", "inl_ps = 1.5\nbackward_steps = 0\n")
    command = "python3 -c 'import os; print(\"lv_max = 1.1 at\", os.environ[\"SIGNOFF_DIR\"])'"
    crossed.run_post(run, command, tmp_path, {"PATH": "/usr/bin:/bin"})
    assert run.failure == ""
    assert run.post.read_text().strip() == f"lv_max = 1.1 at {tmp_path}"


def test_failed_post_script_fails_the_run(tmp_path):
    run = run_of(tmp_path, "interp", "inl_ps = 1.5\nbackward_steps = 0\n")
    crossed.run_post(run, "python3 -c 'raise SystemExit(3)'", tmp_path, {"PATH": "/usr/bin:/bin"})
    assert run.failure == "post script exit 3"
    assert all(row.verdict.startswith("run failed") for row in crossed.rows_of(run))


def test_missing_log_fails(tmp_path):
    run = crossed.Run(block("bias"), corner("slow_cold"), "test", tmp_path / "absent.log")
    assert all(row.verdict.startswith("run failed") for row in crossed.rows_of(run))

# ------------------------------------------------------------------------------
# corners and decks
# ------------------------------------------------------------------------------


def test_fast_hot_moves_fast_cold_in_supply_and_temperature():
    options = crossed.signoff_options(corner("fast_hot_low_supply"), LOCKED)
    assert options == ["--corner", "fast_cold", "--at", "vdd=1.14", "--at", "temp=125", "--at", "vcc=2.375"]


def test_stress_point_moves_fast_cold_to_the_supplies_maximum():
    stress = next(item for item in crossed.STRESS if item.name == "fast_hot")
    options = crossed.signoff_options(stress, LOCKED)
    assert options == ["--corner", "fast_cold", "--at", "temp=125"]


def test_slow_cold_is_the_locked_corner():
    assert crossed.signoff_options(corner("slow_cold"), LOCKED) == ["--corner", "slow_cold"]


def test_crossed_passives_are_refused_by_signoff():
    moved = crossed.Corner("probe", "ss", "wcs", "bcs", "bcs", 1.14, 2.375, -40, "slow_cold")
    with pytest.raises(crossed.CrossedError, match="slow_cold"):
        crossed.signoff_options(moved, LOCKED)


def test_unknown_locked_corner_is_refused():
    moved = crossed.Corner("probe", "ss", "wcs", "wcs", "wcs", 1.14, 2.375, -40, "nokit_corner")
    with pytest.raises(crossed.CrossedError):
        crossed.signoff_options(moved, LOCKED)


def test_header_crosses_passives_against_transistors():
    header = crossed.header_lines(corner("slow_fast_rc"), "/models")
    assert "/models/cornerMOSlv.lib mos_ss" in header[0]
    assert header[2].endswith("cornerRES.lib res_bcs")
    assert header[3].endswith("cornerCAP.lib cap_bcs")
    assert header[4].endswith("cornerHBT.lib hbt_wcs")
    assert ".temp 27" in header and ".param vdd=1.2" in header and ".param vcc=2.5" in header
    header = crossed.header_lines(corner("fast_slow_rc"), "/models")
    assert header[0].endswith("mos_ff") and header[2].endswith("res_wcs") and header[4].endswith("hbt_bcs")


def test_written_deck_includes_its_block_after_the_title():
    deck = crossed.written_deck(crossed.Block("case", "tests/cases/crossed_deck.sp", "", ()),
                                corner("fast_slow_rc"), "/models", ROOT / "spice")
    lines = deck.splitlines()
    assert lines[0] == "* crossed deck case"
    assert f".include {ROOT / 'spice' / 'bias.spice'}" in lines
    assert lines.index(".param vcc=2.5") < lines.index(f".include {ROOT / 'spice' / 'bias.spice'}")
    assert "xbias en_data en_clk out nb vref vcc vdd vss bias" in lines


def test_children_are_included_first(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a b\nxc a b child\n.ends\n")
    (tmp_path / "child.spice").write_text(".subckt child a b\nxr a b vss rsil w=1u l=1u\n.ends\n")
    files = crossed.cell_files(tmp_path)
    order = crossed.needed_files("* title\nxt 1 2 top\n", "deck", files)
    assert order == [tmp_path / "child.spice", tmp_path / "top.spice"]


def test_unknown_cell_fails():
    text = (CASES / "crossed_unknown.sp").read_text()
    with pytest.raises(crossed.CrossedError, match="nosuchcell"):
        crossed.needed_files(text, "crossed_unknown.sp", crossed.cell_files(ROOT / "spice"))
