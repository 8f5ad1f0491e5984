# ============================================================================
# test_bench_times.py    Known-answer tests of the bench time summary
# ============================================================================
import os

from tools import bench_times


def simulation(folder, seconds, start=1000.0, name="run.log"):
    folder.mkdir(parents=True)
    for name, offset in ((name + ".cmd", 0), (name, seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (start + offset, start + offset))


def test_times_add_up_by_bench(tmp_path):
    root = tmp_path / "guidewave"
    simulation(root / "spec" / "eye" / "tt", 60)
    simulation(root / "spec" / "eye" / "ss_cold_sample_1", 90)
    simulation(root / "spec" / "wake" / "tt", 30)
    simulation(root / "faults" / "loop_polarity" / "spec" / "loop" / "tt", 12)
    simulation(root / "spec" / "model" / "tt", 45, name="command.log")
    totals = bench_times.collect([root])
    assert totals[("guidewave", "spec", "model")] == [45.0, 1]
    assert totals[("guidewave", "spec", "eye")] == [150.0, 2]
    assert totals[("guidewave", "spec", "wake")] == [30.0, 1]
    assert totals[("guidewave", "faults/loop_polarity", "loop")] == [12.0, 1]


def test_unfinished_run_is_left_out(tmp_path):
    root = tmp_path / "guidewave"
    simulation(root / "spec" / "eye" / "tt", 60)
    (root / "spec" / "eye" / "tt" / "run.log").unlink()
    assert bench_times.collect([root]) == {}
    assert bench_times.main([str(root)]) == 1


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none")]) == 1
