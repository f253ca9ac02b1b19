"""Known answers for the CPU table of a sign-off run"""

import pytest

from mpclk import runtime


def log(root, relative, text):
    path = root / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_table_sums_benches_and_faults(tmp_path):
    log(tmp_path, "spec/lock/tt", "settled = 1\ncpu_min = 40.0\n")
    log(tmp_path, "spec/osc/tt", "cpu so far 2.0 min\ncpu_min = 8.0\n")
    log(tmp_path, "spec/osc/ss", "cpu_min = 9.5\n")
    log(tmp_path, "spec/flow", "cpu_min = 15.0\n")
    log(tmp_path, "faults/ptat_open/spec/bias/tt", "cpu_min = 0.5\n")
    runs = runtime.collect(tmp_path)
    assert runs[(None, "osc", "ss")] == pytest.approx(9.5)
    assert runs[(None, "flow", "once")] == pytest.approx(15.0)
    assert runs[("ptat_open", "bias", "tt")] == pytest.approx(0.5)
    lines = runtime.table(runs)
    print("\n".join(lines))
    assert lines[2] == "| lock | 40.0 |  |  |  | 40.0 |"
    assert "| osc | 8.0 | 9.5 |  |  | 17.5 |" in lines
    assert "| specification, in all | | | | | 72.5 |" in lines
    assert lines[-1] == "| benches, in all | | | | | 73.0 |"


def test_last_cpu_line_counts(tmp_path):
    log(tmp_path, "spec/drift/tt", "cpu_min = 1.0\nretry\ncpu_min = 3.25\n")
    assert runtime.collect(tmp_path)[(None, "drift", "tt")] == pytest.approx(3.25)


def test_run_without_cpu_line_is_shown_not_zero(tmp_path):
    log(tmp_path, "spec/phase/tt", "cpu_min = 15.0\n")
    log(tmp_path, "spec/phase/ff", "bench failed: SimulationError\n")
    runs = runtime.collect(tmp_path)
    assert runs[(None, "phase", "ff")] is None
    lines = runtime.table(runs)
    print("\n".join(lines))
    assert "| phase | 15.0 |  | no figure |  | 15.0 and 1 run with no figure |" in lines
    assert lines[-1] == "| benches, in all | | | | | 15.0 and 1 run with no figure |"


def test_empty_folder_fails(tmp_path):
    with pytest.raises(runtime.RuntimeTableError, match="no command.log"):
        runtime.collect(tmp_path)
