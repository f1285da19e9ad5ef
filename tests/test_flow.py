import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def write_run(folder, setup=895.25, hold=0.125, drc=0, router_counts=(216, 14, 0), corners=("slow", "fast"),
              slew=0, capacitance=0, report_counts=None):
    logs = folder / "logs" / figures.RUN
    reports = folder / "reports" / figures.RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    final = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
             "finish__timing__drv__max_slew": slew, "finish__timing__drv__max_cap": capacitance}
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (logs / "5_2_route.log").write_text(
        "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in router_counts))
    report_slew, report_capacitance = report_counts or (slew, capacitance)
    (reports / "6_finish.rpt").write_text(
        "".join(f"Path Group: clk\nCorner: {corner}\n" for corner in corners)
        + f"finish max_slew_violation_count\nmax slew violation count {report_slew}\n"
        + f"finish max_cap_violation_count\nmax cap violation count {report_capacitance}\n")
    return logs


def test_figures_come_from_the_reports(tmp_path):
    write_run(tmp_path, setup=-0.5, hold=2.25)
    result = figures.figures(tmp_path)
    assert result["setup_slack_ns"] == -0.5 and result["hold_slack_ns"] == 2.25
    assert result["route_violations"] == 0


def test_router_count_must_agree(tmp_path):
    write_run(tmp_path, drc=0, router_counts=(216, 3))
    with pytest.raises(RuntimeError, match="differs"):
        figures.figures(tmp_path)


def test_one_corner_alone_fails(tmp_path):
    write_run(tmp_path, corners=("slow",))
    with pytest.raises(RuntimeError, match="both"):
        figures.figures(tmp_path)


@pytest.mark.parametrize("broken", ["missing", "garbled", "text"])
def test_bad_report_fails(tmp_path, capsys, broken):
    logs = write_run(tmp_path)
    report = logs / "6_report.json"
    if broken == "missing":
        report.unlink()
    elif broken == "garbled":
        report.write_text(report.read_text()[:20])
    else:
        report.write_text(json.dumps({"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 1.0}))
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_slew_and_capacitance_counts_come_from_the_reports(tmp_path, capsys):
    write_run(tmp_path, slew=3, capacitance=1)
    result = figures.figures(tmp_path)
    assert result["slew_violations"] == 3 and result["cap_violations"] == 1
    assert figures.main(["figures.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "slew_violations = 3" in lines and "cap_violations = 1" in lines


@pytest.mark.parametrize("counts", [(2, 0), (0, 5)])
def test_report_counts_must_agree(tmp_path, counts):
    write_run(tmp_path, report_counts=counts)
    with pytest.raises(RuntimeError, match="differs"):
        figures.figures(tmp_path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_figure_fails(tmp_path, capsys, value):
    write_run(tmp_path, setup=value)
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__timing__drv__max_slew", "finish__timing__drv__max_cap"])
def test_missing_key_fails(tmp_path, capsys, key):
    logs = write_run(tmp_path)
    report = logs / "6_report.json"
    final = json.loads(report.read_text())
    del final[key]
    report.write_text(json.dumps(final))
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_count_fails(tmp_path):
    write_run(tmp_path)
    finish = tmp_path / "reports" / figures.RUN / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("max cap violation count", "cap count"))
    with pytest.raises(RuntimeError, match="no max cap"):
        figures.figures(tmp_path)
