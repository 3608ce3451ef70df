import json
import os
import shutil

import pytest

from jiaseg import flow_figures

KNOWN = os.path.join(os.path.dirname(__file__), "cases", "flow_known")


def figures_of(capsys, directory):
    code = flow_figures.main([str(directory), str(directory)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def known_copy(tmp_path):
    for name in os.listdir(KNOWN):
        shutil.copy(os.path.join(KNOWN, name), tmp_path / name)
    return tmp_path


def write_slacks(directory, slacks):
    lines = [f"{corner} {check} {slack}" for (corner, check), slack in slacks.items()]
    (directory / flow_figures.CORNER_SLACK).write_text("\n".join(lines) + "\n")
    metrics = json.loads((directory / flow_figures.FINAL_METRICS).read_text())
    for check in ("setup", "hold"):
        metrics[f"finish__timing__{check}__ws"] = min(
            slack for (corner, kind), slack in slacks.items() if kind == check)
    (directory / flow_figures.FINAL_METRICS).write_text(json.dumps(metrics))


def test_known_answer(capsys):
    # 2 routing errors, 1 antenna net after repair (3 before), 1 max cap and 3 max fanout
    code, figures, _ = figures_of(capsys, KNOWN)
    assert code == 0
    assert figures == {"violations": 7, "setup_slack_ns": 148.9706, "hold_slack_ns": 0.0762}


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_is_taken(tmp_path, capsys, worse):
    better = "fast" if worse == "slow" else "slow"
    directory = known_copy(tmp_path)
    write_slacks(directory, {
        (better, "setup"): 12.5, (worse, "setup"): -0.25,
        (better, "hold"): 0.4, (worse, "hold"): 0.03,
    })
    code, figures, _ = figures_of(capsys, directory)
    assert code == 0
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == 0.03


@pytest.mark.parametrize("name", [flow_figures.ROUTE_METRICS, flow_figures.FINAL_METRICS,
                                  flow_figures.CORNER_SLACK])
def test_missing_input_fails(tmp_path, capsys, name):
    directory = known_copy(tmp_path)
    (directory / name).unlink()
    code, figures, error = figures_of(capsys, directory)
    assert code == 1
    assert figures == {}
    assert name in error


@pytest.mark.parametrize("text", [
    "slow setup 148.9706\nslow hold 0.3266\nfast setup 149.2811\n",
    "slow setup 148.9706\nslow hold 0.3266\nfast setup 149.2811\nfast hold -\n",
    "slow setup 148.9706\nslow hold 0.3266\nfast setup INF\nfast hold 0.0762\n",
    "slow setup 148.9706\nslow hold 0.3266\nfast setup 149.2811\nfast hold 0.0762 ns\n",
    "slow setup 148.9706\nslow hold 0.3266\ntyp setup 1.0\nfast setup 149.2811\nfast hold 0.0762\n",
])
def test_garbled_corner_slack_fails(tmp_path, capsys, text):
    directory = known_copy(tmp_path)
    (directory / flow_figures.CORNER_SLACK).write_text(text)
    code, figures, _ = figures_of(capsys, directory)
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("value", [None, "0", -1, 1.5])
def test_count_that_is_not_a_count_fails(tmp_path, capsys, value):
    directory = known_copy(tmp_path)
    path = directory / flow_figures.FINAL_METRICS
    metrics = json.loads(path.read_text())
    metrics["finish__timing__drv__max_slew"] = value
    path.write_text(json.dumps(metrics))
    code, figures, _ = figures_of(capsys, directory)
    assert code == 1
    assert figures == {}


def test_missing_metric_fails(tmp_path, capsys):
    directory = known_copy(tmp_path)
    path = directory / flow_figures.ROUTE_METRICS
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    code, _, error = figures_of(capsys, directory)
    assert code == 1
    assert "detailedroute__route__drc_errors" in error


def test_truncated_metrics_fail(tmp_path, capsys):
    directory = known_copy(tmp_path)
    path = directory / flow_figures.FINAL_METRICS
    path.write_text(path.read_text()[:120])
    code, figures, _ = figures_of(capsys, directory)
    assert code == 1
    assert figures == {}


def test_corner_report_that_disagrees_with_the_metrics_fails(tmp_path, capsys):
    directory = known_copy(tmp_path)
    path = directory / flow_figures.FINAL_METRICS
    metrics = json.loads(path.read_text())
    metrics["finish__timing__hold__ws"] = 0.5
    path.write_text(json.dumps(metrics))
    code, _, error = figures_of(capsys, directory)
    assert code == 1
    assert "hold slack" in error
