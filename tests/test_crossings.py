"""Crossings script on logs and rows with known answers"""

import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

WINDOW = {"name": "rx_term", "figure": "rx_term.term_ohm", "min": 75, "max": 125, "unit": "ohm"}
FLOOR = {"name": "rx_tail_margin", "figure": "rx_cm.tail_margin_mv", "min": 50, "unit": "mV"}
CEILING = {"name": "rx_delay", "figure": "rx_tran.rx_delay_ps", "max": 300, "stretch": True}


def read_case(name):
    return (CASES / f"crossings_{name}.log").read_text()


# parse the echoed figures
def test_figures_in_order():
    figures = crossings.parse_figures(read_case("clean"))
    print(figures)
    assert figures["vod_mv"] == [209.247, 195.5]
    assert figures["vcm_v"] == [0.2]
    assert figures["unity_gain_mhz"] == [6.1277e6]


def test_measure_lines_are_not_figures():
    figures = crossings.parse_figures(read_case("clean"))
    assert "vod_high" not in figures


@pytest.mark.parametrize("case", ["error", "garbled_value", "garbled_nan", "no_figures"])
def test_bad_log_fails(case):
    with pytest.raises(crossings.RunError) as error:
        crossings.parse_figures(read_case(case))
    print(error.value)


def test_missing_run_fails(tmp_path):
    with pytest.raises(crossings.RunError):
        crossings.read_figures(tmp_path, "rx_term")


def test_two_runs_fail(tmp_path):
    for sample in ("tt_sample_1", "tt_sample_2"):
        folder = tmp_path / "spec" / "rx_offset" / sample
        folder.mkdir(parents=True)
        shutil.copy(CASES / "crossings_clean.log", folder / "run.log")
    with pytest.raises(crossings.RunError):
        crossings.read_figures(tmp_path, "rx_offset")


def test_one_run_is_read(tmp_path):
    folder = tmp_path / "spec" / "tx_dc" / "ff_cold"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings_clean.log", folder / "run.log")
    assert crossings.read_figures(tmp_path, "tx_dc")["vod_mv"] == [209.247, 195.5]


# worst value against a window, both orders
@pytest.mark.parametrize("values", [[120.0, 80.0], [80.0, 120.0]])
def test_equal_margins_take_higher(values):
    assert crossings.judge(WINDOW, {"term_ohm": values}) == (120.0, "met")


@pytest.mark.parametrize("values", [[122.0, 80.0], [80.0, 122.0]])
def test_worst_closer_to_top(values):
    assert crossings.judge(WINDOW, {"term_ohm": values}) == (122.0, "met")


@pytest.mark.parametrize("values", [[78.0, 110.0], [110.0, 78.0]])
def test_worst_nearest_bottom(values):
    assert crossings.judge(WINDOW, {"term_ohm": values}) == (78.0, "met")


@pytest.mark.parametrize("values", [[94.0, 188.0], [188.0, 94.0]])
def test_doubled_value_is_missed(values):
    assert crossings.judge(WINDOW, {"term_ohm": values}) == (188.0, "missed")


@pytest.mark.parametrize("values", [[47.0, 94.0], [94.0, 47.0]])
def test_halved_value_is_missed(values):
    assert crossings.judge(WINDOW, {"term_ohm": values}) == (47.0, "missed")


@pytest.mark.parametrize("values", [[60.0, 51.0], [51.0, 60.0]])
def test_floor_takes_least(values):
    assert crossings.judge(FLOOR, {"tail_margin_mv": values}) == (51.0, "met")


def test_negative_margin_is_missed():
    assert crossings.judge(FLOOR, {"tail_margin_mv": [-60.0]}) == (-60.0, "missed")


@pytest.mark.parametrize("values", [[620.0, 280.0], [280.0, 620.0]])
def test_stretch_miss_is_marked(values):
    assert crossings.judge(CEILING, {"rx_delay_ps": values}) == (620.0, "missed (stretch)")


def test_figure_not_printed():
    assert crossings.judge(WINDOW, {"rsil_share_pct": [51.0]}) == (None, "not printed")


# which rows hold at a crossing
def test_rows_with_own_corners_are_not_applied():
    row = dict(FLOOR, corners=["tt"])
    assert not crossings.applies(row, "rx_cm")
    assert crossings.applies(FLOOR, "rx_cm")
    assert not crossings.applies(FLOOR, "rx_term")


def test_rows_at_a_pe_setting_are_not_applied():
    row = {"name": "sink_drain_pe", "figure": "tx_loop.sink_drain_mv", "min": 25, "at": {"drv": 3, "pe": 3}}
    assert not crossings.applies(row, "tx_loop")
    assert crossings.applies(dict(row, at={"drv": 3}), "tx_loop")


def test_rows_load_from_the_project():
    rows = crossings.load_rows(ROOT / crossings.CONFIGURATION)
    names = [row["name"] for row in rows]
    assert names.index("tx_vod") < names.index("rx_term")


def test_no_rows_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(crossings.RunError):
        crossings.load_rows(empty)


# document with a failed run and a missed row
def test_document_lists_failures(tmp_path):
    corners = {name: {"name": name, "process": "ff", "vdd": 1.08, "temp": 100}
               for name, _, _ in crossings.CROSSINGS}
    results = [{"bench": "rx_term", "corner": "ff_lowv_hot", "command": "",
                "figures": {"term_ohm": [188.0, 94.0]}, "missed": ["rx_term"]},
               {"bench": "rx_cm", "corner": "ff_lowv_hot", "command": "",
                "error": "signoff sim exited with 1"}]
    document = tmp_path / "crossings.rst"
    misses = crossings.write_document(document, corners, results, [WINDOW, FLOOR], "today")
    text = document.read_text()
    print(text)
    assert "188 missed" in text
    assert "not run" in text
    assert any("rx_cm at ff_lowv_hot did not run" in miss for miss in misses)
    assert any(miss.startswith("rx_term at ff_lowv_hot: 188") for miss in misses)


def test_document_flags_disagreement(tmp_path):
    corners = {name: {"name": name, "process": "ss", "vdd": 1.08, "temp": 0}
               for name, _, _ in crossings.CROSSINGS}
    results = [{"bench": "rx_cm", "corner": "ss_bcs_cold", "command": "",
                "figures": {"tail_margin_mv": [80.0]}, "missed": ["rx_tail_margin"]}]
    misses = crossings.write_document(tmp_path / "crossings.rst", corners, results, [FLOOR],
                                      "today")
    print(misses)
    assert misses == ["rx_tail_margin at ss_bcs_cold: signoff sim and this script disagree"]


# leaves simulated from a layout
def test_schematic_leaves_are_not_drawn(tmp_path):
    configuration = tmp_path / "schematic.toml"
    configuration.write_text('[library]\ncells = ["slvs_rx_term", "slvs_bias"]\n'
                             'schematic = "ip/{cell}.sp"\n')
    assert crossings.drawn_cells(configuration) == []


def test_drawn_leaves_are_named(tmp_path):
    configuration = tmp_path / "drawn.toml"
    configuration.write_text('[library]\ncells = ["slvs_bias", "slvs_rx_term"]\n'
                             'layout = "build/gds/{cell}.gds"\n'
                             '[[cell]]\nname = "slvs_rx_term"\nlayout = ""\n')
    assert crossings.drawn_cells(configuration) == ["slvs_bias"]


# level at the receiver pins
def run_with(figures):
    return {"figures": figures, "missed": []}


def test_level_known_answer():
    level = crossings.pin_level(run_with({"vod_mv": [200.0, 210.0]}),
                                run_with({"term_ohm": [110.0]}))
    assert level == pytest.approx((220.0, 231.0))


def test_level_extremes_in_both_orders():
    for vod in ([216.0, 200.0], [200.0, 216.0]):
        for term in ([76.0, 114.0], [114.0, 76.0]):
            level = crossings.pin_level(run_with({"vod_mv": vod}), run_with({"term_ohm": term}))
            assert level == pytest.approx((152.0, 246.24))


def test_level_without_a_run_is_none():
    assert crossings.pin_level(None, run_with({"term_ohm": [94.0]})) is None
    assert crossings.pin_level({"error": "no figures printed"},
                               run_with({"term_ohm": [94.0]})) is None


def test_level_with_a_missing_figure_fails():
    with pytest.raises(crossings.RunError):
        crossings.pin_level(run_with({"vcm_v": [0.2]}), run_with({"term_ohm": [94.0]}))


def test_document_flags_level_outside_window(tmp_path):
    corners = {name: {"name": name, "process": "ff", "vdd": 1.32, "temp": 100}
               for name, _, _ in crossings.CROSSINGS}
    results = [{"bench": "tx_dc", "corner": "ff_wcs_hot", "command": "", "missed": [],
                "figures": {"vod_mv": [216.0, 216.0]}},
               {"bench": "rx_term", "corner": "ff_wcs_hot", "command": "", "missed": [],
                "figures": {"term_ohm": [140.0, 140.0]}}]
    misses = crossings.write_document(tmp_path / "crossings.rst", corners, results, [WINDOW],
                                      "today")
    print(misses)
    assert any(miss.startswith("level at the receiver pins at ff_wcs_hot: 302.4") for miss in misses)
    assert any(miss.startswith("rx_term at ff_wcs_hot: 140") for miss in misses)


# one signoff sim run, with a stand-in for signoff
def stand_in(tmp_path, status, output):
    folder = tmp_path / "run"
    (folder / "spec" / "tx_dc" / "tt").mkdir(parents=True)
    (folder / "spec" / "tx_dc" / "tt" / "run.log").write_text(read_case("clean"))
    script = f"import sys; print({output!r}); sys.exit({status})"
    return ["python3", "-c", script], folder


def progress():
    return {"lock": crossings.threading.Lock(), "done": 0}


def test_run_with_a_missed_row_is_read(tmp_path):
    arguments, folder = stand_in(tmp_path, 1, "row tx_vod, missed: 260 mV")
    result = crossings.run_sim(arguments, folder, "tx_dc", "tt", progress(), 1)
    assert result["missed"] == ["tx_vod"]
    assert result["figures"]["vod_mv"] == [209.247, 195.5]


def test_run_that_stops_fails(tmp_path):
    arguments, folder = stand_in(tmp_path, 2, "Error: unknown subckt")
    result = crossings.run_sim(arguments, folder, "tx_dc", "tt", progress(), 1)
    print(result)
    assert result["error"] == "signoff sim exited with 2"
    assert "figures" not in result


def test_run_that_cannot_start_fails(tmp_path):
    folder = tmp_path / "run"
    result = crossings.run_sim([str(tmp_path / "no-signoff")], folder, "tx_dc", "tt",
                               progress(), 1)
    print(result)
    assert result["error"].startswith("signoff sim did not start")


# runs at DRV 0 and 3
LOOP = {"name": "cm_loop_pm_drv", "figure": "tx_loop.phase_margin_deg", "min": 55,
        "at": {"drv": [0, 1, 2, 3]}}


VOD_DRV = {"name": "tx_vod_drv", "figure": "tx_drive.vod_drv_error_pct", "min": -25, "max": 25, "unit": "%"}
VCM_DRV = {"name": "tx_vcm_drv", "figure": "tx_drive.vcm_drv_v", "min": 0.15, "max": 0.25, "unit": "V"}


def test_drive_rows_scale_the_amplitude_window():
    rows = crossings.drive_rows([LOOP, WINDOW, VOD_DRV, VCM_DRV], 0)
    windows = {row["name"]: (row.get("min"), row.get("max")) for row in rows}
    print(windows)
    assert windows["cm_loop_pm_drv"] == (55, None)
    assert windows["tx_vod_drv"] == pytest.approx((75.0, 125.0))
    assert windows["tx_vcm_drv"] == pytest.approx((0.15, 0.25))
    assert "rx_term" not in windows


def test_command_sets_the_drive():
    arguments = crossings.command("tx_dc", "ff_cold", 3)
    assert arguments[arguments.index("--at") + 1] == "drv=3"
    assert arguments[-1].endswith("ff_cold-tx_dc-drv3")
    assert "--at" not in crossings.command("tx_dc", "ff_cold")


def test_document_flags_a_miss_at_a_drive(tmp_path):
    corners = {name: {"name": name, "process": "ff", "vdd": 1.32, "temp": 0}
               for name, _, _ in crossings.CROSSINGS}
    results = [{"bench": "tx_dc", "corner": "ff_wcs_cold", "drive": 3, "command": "", "missed": [],
                "figures": {"vod_mv": [160.0, 161.0], "vcm_v": [0.21]}},
               {"bench": "tx_loop", "corner": "ff_wcs_cold", "drive": 0, "command": "",
                "error": "signoff sim exited with 2"}]
    misses = crossings.write_document(tmp_path / "crossings.rst", corners, results,
                                      [LOOP, VOD_DRV, VCM_DRV], "today")
    print(misses)
    assert any(miss.startswith("tx_vod_drv at ff_wcs_cold, DRV 3: 160") for miss in misses)
    assert any("tx_loop at ff_wcs_cold, DRV 0 did not run" in miss for miss in misses)
    assert not any(miss.startswith("tx_vcm_drv") for miss in misses)


def test_corner_run_is_taken_beside_its_settings(tmp_path):
    for run in ("ff_cold", "ff_cold_drv_0", "ff_cold_drv_3"):
        folder = tmp_path / "spec" / "tx_loop" / run
        folder.mkdir(parents=True)
        shutil.copy(CASES / "crossings_clean.log", folder / "run.log")
    assert crossings.read_figures(tmp_path, "tx_loop", "ff_cold")["vod_mv"] == [209.247, 195.5]
    with pytest.raises(crossings.RunError):
        crossings.read_figures(tmp_path, "tx_loop")


def test_drive_rows_take_a_single_setting_and_leave_out_pe_rows():
    single = dict(LOOP, name="cm_loop_pm_three", at={"drv": 3})
    boosted = dict(LOOP, name="cm_loop_pm_pe", at={"drv": 3, "pe": 3})
    names = [row["name"] for row in crossings.drive_rows([single, boosted, VOD_DRV, VCM_DRV], 3)]
    print(names)
    assert "cm_loop_pm_three" in names
    assert "cm_loop_pm_pe" not in names
    assert "cm_loop_pm_three" not in [row["name"] for row in crossings.drive_rows([single, VOD_DRV, VCM_DRV], 0)]


# exits of signoff sim that still give a result
OPEN = {"sink_drain_pe"}


@pytest.mark.parametrize("returncode, output, expected", [
    (0, "", True),
    (1, "row tx_vod, missed: 260 mV", True),
    (1, "row sink_drain_pe, not measured: 1 of 1 runs gave no value", True),
    (1, "row tx_vod, missed: 260 mV\nrow sink_drain_pe, not measured: no value", True),
    (1, "row cm_loop_pm, not measured: 1 of 1 runs gave no value", False),
    (1, "row tx_vod, missed: 260 mV\nrow cm_loop_pm, not measured: no value", False),
    (1, "Error: unknown subckt", False),
    (2, "row tx_vod, missed: 260 mV", False),
])
def test_accepted_exits(returncode, output, expected):
    assert crossings.accepted(returncode, output, OPEN) is expected


def test_drive_run_is_taken_beside_its_pe_run(tmp_path):
    for run in ("ff_cold_drv_3.0", "ff_cold_drv_3.0_pe_3"):
        folder = tmp_path / "spec" / "tx_loop" / run
        folder.mkdir(parents=True)
        shutil.copy(CASES / "crossings_clean.log", folder / "run.log")
    assert crossings.read_figures(tmp_path, "tx_loop")["vod_mv"] == [209.247, 195.5]
    (tmp_path / "spec" / "tx_loop" / "ff_cold_drv_0.0").mkdir()
    shutil.copy(CASES / "crossings_clean.log", tmp_path / "spec" / "tx_loop" / "ff_cold_drv_0.0" / "run.log")
    with pytest.raises(crossings.RunError):
        crossings.read_figures(tmp_path, "tx_loop")


def test_drive_rows_need_the_drive_rows():
    with pytest.raises(crossings.RunError):
        crossings.drive_rows([LOOP, VCM_DRV], 3)
