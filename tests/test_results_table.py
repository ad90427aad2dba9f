# ----------------------------------------------------------------------------
# test_results_table.py  --  README table from a signoff report
# ----------------------------------------------------------------------------
import importlib.util
import json
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "results_table", pathlib.Path(__file__).parents[1] / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def project(tmp_path, items, values):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "slow"\n'
        '[[spec]]\nname = "delay"\nfigure = "lane.delay_ps"\nmax = 450\nunit = "ps"\n'
        '[[spec]]\nname = "swing"\nfigure = "trim.swing_mv"\nmin = 60\nunit = "mV"\n'
        '[[spec]]\nname = "idle"\nfigure = "idle.na"\nmax = 500\nunit = "nA"\nstretch = true\n')
    (tmp_path / "design.toml").write_text('include = "%s"\n' % (tmp_path / "limits.toml"))
    report = tmp_path / "report"
    (report / "spec").mkdir(parents=True)
    (report / "report.json").write_text(json.dumps(
        {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": name, "status": status}
                                                         for name, status in items]}}}))
    (report / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,configured\n"
                                                  for row, where, value in values))
    (tmp_path / "pending").write_text("demo:spec:delay  500 ps at slow\ncore_layout  not drawn\n")
    return tmp_path


def test_worst_per_corner_status_and_open_items(tmp_path):
    folder = project(tmp_path, [("delay", "fail"), ("swing", "pass")],
                     [("delay", "tt", 300), ("delay", "slow", 500), ("swing", "tt/1", 90),
                      ("swing", "tt_sample_2", 70), ("swing", "slow/1", 65), ("idle", "tt", 600)])
    table = results_table.build(str(folder / "design.toml"), str(folder / "report"),
                                str(folder / "pending"), "demo")
    lines = {line.split(" (")[0].strip("| "): line for line in table.splitlines() if line.startswith("| ")}
    assert "| 300 | 500 |" in lines["delay"] and lines["delay"].endswith("| pending |")
    # the smallest sample is the worst of a min row
    assert "| 70 | 65 |" in lines["swing"] and lines["swing"].endswith("| met |")
    assert lines["idle"].endswith("| stretch, unmet |")
    assert "| core_layout | not drawn |" in table


def test_unlisted_failure_and_missing_inputs_fail(tmp_path):
    folder = project(tmp_path, [("delay", "pass"), ("swing", "fail")], [("delay", "tt", 300)])
    table = results_table.build(str(folder / "design.toml"), str(folder / "report"),
                                str(folder / "pending"), "demo")
    assert "| failed |" in table
    (folder / "report" / "report.json").write_text("{garbled")
    with pytest.raises(results_table.TableError):
        results_table.build(str(folder / "design.toml"), str(folder / "report"), str(folder / "pending"), "demo")
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no markers here", "table")
