"""Options of tools/bench.py, none of which may start ngspice here."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tools" / "bench.py"


def bench(*options: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, str(BENCH), *options], capture_output=True, text=True,
                          env=environment, timeout=30)


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("bench", BENCH)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def test_help(tmp_path):
    result = bench("--help", "--build", str(tmp_path / "bench"))

    assert result.returncode == 0
    assert "usage" in result.stdout
    for option in ("--cell", "--corner", "--grid-corner", "--build"):
        assert option in result.stdout
    assert not (tmp_path / "bench").exists()


def test_bad_corner(tmp_path):
    result = bench("--corner", "tt_25C_1v8", "--build", str(tmp_path / "bench"))

    assert result.returncode != 0
    assert result.stderr.splitlines() == ["bench: not a condition name: 'tt_25C_1v8' (expected e.g. tt_025C_1v80)"]
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "bench").exists()


def test_bad_grid_corner(tmp_path):
    result = bench("--corner", "tt_n40C_1v20", "--grid-corner", "nokit_025C_1v80", "--build", str(tmp_path / "bench"))

    assert result.returncode != 0
    assert result.stderr.splitlines() == ["bench: not a condition name: 'nokit_025C_1v80' (expected e.g. tt_025C_1v80)"]
    assert not (tmp_path / "bench").exists()


def test_clear_keeps_other_files(module, tmp_path):
    (tmp_path / "ours").mkdir()
    (tmp_path / "notes.txt").write_text("keep\n")

    with pytest.raises(module.BenchError, match="notes.txt"):
        module.clear(tmp_path)
    assert (tmp_path / "notes.txt").is_file()


def test_clear_removes_an_earlier_bench(module, tmp_path):
    folder = tmp_path / "bench"
    for name in ("ours", "bare", "empty_ours", "empty_bare"):
        (folder / name).mkdir(parents=True)
        (folder / name / "ngspice.out").write_text("")

    module.clear(folder)

    assert not folder.exists()
