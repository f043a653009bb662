import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/divider"


def load_bench():
    spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches/divider.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_missing_simulators_fail(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/divider.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "iverilog is not on PATH" in result.stderr


def run_with(bench_file, tmp_path, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "BENCH", bench_file)
    monkeypatch.setattr(bench, "RESET", bench_file)
    monkeypatch.setattr(bench, "SIMULATORS", {"icarus": bench.icarus})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = bench.main()
    return code, capsys.readouterr()


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_with(CASES / "broken_tb.sv", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "=" not in printed.out
    assert "exited with" in printed.err


def test_no_result_line_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_with(CASES / "silent_tb.sv", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "=" not in printed.out
    assert "no line 'failures = ...'" in printed.err
    assert "no line 'reset_unknowns = ...'" in printed.err
