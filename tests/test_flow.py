import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def write_run(folder, setup=895.25, hold=0.125, drc=0, router_counts=(216, 14, 0), corners=("slow", "fast")):
    logs = folder / "logs" / figures.RUN
    reports = folder / "reports" / figures.RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    final = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold, "finish__timing__drv__max_slew": 0}
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (logs / "5_2_route.log").write_text(
        "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in router_counts))
    (reports / "6_finish.rpt").write_text("".join(f"Path Group: clk\nCorner: {corner}\n" for corner in corners))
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
