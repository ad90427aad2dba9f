# ----------------------------------------------------------------------------
# test_crossings.py  --  figure lines of the corner crossings
# ----------------------------------------------------------------------------
import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "doc", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figure_line_is_read_by_name():
    text = ("sequence slow: errors=2, first_bit_ns=10.657, glitch_mv=-1.5e1\n"
            "row wake, met: 10.657 ns\n")
    figures = crossings.parse(text, "sequence")
    assert figures == {"errors": 2.0, "first_bit_ns": 10.657, "glitch_mv": -15.0}
    assert crossings.parse(text, "lane") is None


def test_a_run_without_figures_gives_none_and_no_value():
    assert crossings.parse("lane slow: the post of bench lane exited with 1\n", "lane") is None
    assert crossings.parse("", "lane") is None
    assert crossings.cell(None, "errors") == "no value"
    assert crossings.cell({"errors": 0.0}, "delay_ps") == "no value"


def test_every_crossing_is_run_for_every_bench():
    runs = list(crossings.runs())
    assert len(runs) == 24
    assert {run[0] for run in runs} == {"lane", "sequence", "bias"}
    assert {(run[1], run[3], run[4], run[5]) for run in runs if run[0] == "lane"} == \
        {(process, temp, vdd, vddi) for process in ("ss", "ff") for temp in (-40, 85)
         for vdd, vddi in ((1.08, 0.25), (1.32, 0.35))}


def test_one_bench_is_simulated_and_the_others_reread(tmp_path, monkeypatch):
    simulated, reread = [], []
    monkeypatch.setattr(crossings, "FOLDER", str(tmp_path))
    monkeypatch.setattr(crossings, "simulate", lambda run: simulated.append(run) or (run, "sim", {"x": 1.0}, []))
    monkeypatch.setattr(crossings, "reread", lambda run: reread.append(run) or (run, "old", {"x": 2.0}, []))
    assert crossings.main([str(tmp_path / "table.rst"), "--bench", "bias", "--jobs", "1"]) == 0
    assert {run[0] for run in simulated} == {"bias"} and len(simulated) == 8
    assert {run[0] for run in reread} == {"lane", "sequence"} and len(reread) == 16


def test_the_bias_runs_take_no_vddi():
    bias = [run for run in crossings.runs() if run[0] == "bias"]
    assert {run[5] for run in bias} == {None}
    words = crossings.command("bias", "slow", -40, 1.08, None, "out")
    assert "vddi" not in " ".join(words) and "vdd=1.08" in words
    assert "vddi=0.25" in crossings.command("lane", "slow", -40, 1.08, 0.25, "out")
