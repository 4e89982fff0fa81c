"""Test-mode bench tests"""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "test_mode.py"
SPEC = importlib.util.spec_from_file_location("test_mode", BENCH)
test_mode = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(test_mode)

RESULTS = """<testsuites><testsuite name="all">
<testcase name="clean_stream" classname="test_mode_cases" />
<testcase name="three_flips" classname="test_mode_cases"><failure message="ERRCNT 9" /></testcase>
<testcase name="saturation" classname="test_mode_cases"><error message="crash" /></testcase>
</testsuite></testsuites>
"""


def write_bench(tmp_path, body):
    path = tmp_path / "reset.sv"
    path.write_text(f"module reset_bench; initial begin {body} end endmodule\n")
    return path


def test_cases_are_read_with_their_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert test_mode.read_cases(path) == [
        ("clean_stream", True), ("three_flips", False), ("saturation", False)]


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_missing_garbled_or_empty_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(test_mode.BenchError):
        test_mode.read_cases(path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(test_mode.shutil, "which", lambda tool: None)
    with pytest.raises(test_mode.BenchError, match="not installed"):
        test_mode.reset_test(tmp_path)


def test_reset_test_that_reports_a_miss_fails(tmp_path, monkeypatch):
    bench = write_bench(tmp_path, '$fatal(1, "reset test: failed with 1 unknown outputs");')
    monkeypatch.setattr(test_mode, "RESET_BENCH", bench)
    assert test_mode.reset_test(tmp_path) is False


def test_reset_test_without_a_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(test_mode, "RESET_BENCH", write_bench(tmp_path, "$finish;"))
    with pytest.raises(test_mode.BenchError, match="without a verdict"):
        test_mode.reset_test(tmp_path)
