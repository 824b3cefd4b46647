# Tests of the step study's verdict
import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import step_study  # noqa: E402

ROWS = [{"figure": "bench.clean_cycles", "min": 16}, {"figure": "bench.t_us", "max": 200}]


def run(step, corner, cycles, t_us):
    return {"bench": "bench", "step": step, "corner": corner, "seconds": 1.0,
            "figures": {"clean_cycles": cycles, "t_us": t_us}}


def reference():
    return [run(5, corner, 40, 30.0) for corner in step_study.CORNERS]


def test_tolerance_is_the_smaller_of_margin_and_share():
    print("step study: a tenth of the margin where it is smaller than 0.2% of the value, one count for a count")
    limits = {"min": None, "max": 200}
    assert step_study.tolerance("t_us", 199.0, limits) == 0.1
    assert abs(step_study.tolerance("t_us", 30.0, limits) - 0.06) < 1e-12
    assert step_study.tolerance("clean_cycles", 40, {"min": 16, "max": None}) == 1.0


def test_largest_agreeing_step_is_chosen():
    print("step study: the largest step that agrees at every corner below the first that disagrees")
    results = reference()
    results += [run(20, corner, 40, 30.05) for corner in step_study.CORNERS]
    results += [run(50, corner, 41, 30.0) for corner in step_study.CORNERS]
    results += [run(100, "tt", 40, 30.0), run(100, "ss_cold", 40, 30.0), run(100, "ff_hot", 38, 30.0)]
    verdict = step_study.chosen_steps(results, ROWS)["bench"]
    assert verdict["chosen"] == 50


def test_value_change_beyond_share_disagrees():
    print("step study: a time that moves by more than 0.2% disagrees")
    results = reference() + [run(20, corner, 40, 30.1) for corner in step_study.CORNERS]
    assert step_study.chosen_steps(results, ROWS)["bench"]["chosen"] == 5


def test_step_run_at_some_corners_is_not_chosen():
    print("step study: a step run at tt only is neither chosen nor stops a larger step that was run everywhere")
    results = reference() + [run(10, "tt", 40, 30.0)]
    results += [run(20, corner, 40, 30.0) for corner in step_study.CORNERS]
    verdict = step_study.chosen_steps(results, ROWS)["bench"]
    assert verdict["chosen"] == 20
    assert 10 in verdict["missing"]
    alone = reference() + [run(10, "tt", 40, 30.0)]
    assert step_study.chosen_steps(alone, ROWS)["bench"]["chosen"] == 5


def test_missing_figure_disagrees():
    print("step study: a run that printed no value of a judged figure disagrees")
    results = reference() + [run(20, corner, 40, 30.0) for corner in ("tt", "ss_cold")]
    results.append({"bench": "bench", "step": 20, "corner": "ff_hot", "seconds": 1.0, "figures": {"t_us": 30.0}})
    assert step_study.chosen_steps(results, ROWS)["bench"]["chosen"] == 5


def test_crossing_run_that_disagrees_stops_the_step():
    print("step study: a step that agrees at the three corners but not at a crossing where it was run is not taken")
    results = reference() + [run(10, corner, 40, 30.0) for corner in step_study.CORNERS]
    assert step_study.chosen_steps(results, ROWS)["bench"]["chosen"] == 10
    results += [run(5, "ff_hot_lv", 48, 29.7),
                {"bench": "bench", "step": 10, "corner": "ff_hot_lv", "seconds": 1.0, "figures": {}}]
    verdict = step_study.chosen_steps(results, ROWS)["bench"]
    assert verdict["chosen"] == 5
    assert "ff_hot_lv" in step_study.table({"bench": verdict})


def test_crossing_disagreement_does_not_stop_a_larger_step():
    print("step study: a step that disagrees only at a crossing is not taken, and a larger one that agrees everywhere is")
    results = reference() + [run(5, "ff_hot_lv", 48, 29.7)]
    results += [run(10, corner, 40, 30.0) for corner in step_study.CORNERS]
    results.append({"bench": "bench", "step": 10, "corner": "ff_hot_lv", "seconds": 1.0, "figures": {}})
    results += [run(20, corner, 40, 30.0) for corner in step_study.CORNERS] + [run(20, "ff_hot_lv", 48, 29.7)]
    assert step_study.chosen_steps(results, ROWS)["bench"]["chosen"] == 20


def test_judged_disagreement_at_a_partial_step_stops_larger_steps():
    print("step study: a disagreement at a judged corner stops larger steps even where the step ran at one corner")
    results = reference() + [run(10, "tt", 45, 30.0)]
    results += [run(20, corner, 40, 30.0) for corner in step_study.CORNERS]
    assert step_study.chosen_steps(results, ROWS)["bench"]["chosen"] == 5


def test_shared_script_takes_the_bench_own_step(tmp_path):
    print("step study: a script that serves two benches gets the step of the bench studied, and the other keeps its own")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sweep.py").write_text("STEP_NS_DRIFT = 10\nSTEP_NS_SUPPLY = 5\n")
    step_study.set_step(str(tmp_path), {"name": "supply", "command": "python3 benches/sweep.py supply"}, 20)
    assert (tmp_path / "benches" / "sweep.py").read_text() == "STEP_NS_DRIFT = 10\nSTEP_NS_SUPPLY = 20\n"
