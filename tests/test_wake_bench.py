import pytest

from abode_tiles import wake_bench
from abode_tiles.measure import BenchError

GOOD = "Note: vcm: dc value used for op\nInitial Transient Solution\n--------\noffset_mv = 0.5\n"


def test_clean_log_passes():
    assert wake_bench.check_log(GOOD) == {"op_fallbacks": 0}


def test_transient_op_fallback_is_refused():
    text = "Warning: source stepping failed\nNote: Transient op started\n" + GOOD
    with pytest.raises(BenchError, match="fell back"):
        wake_bench.check_log(text)


def test_log_without_transient_is_refused():
    with pytest.raises(BenchError, match="no transient"):
        wake_bench.check_log("offset_mv = 0.5\n")


@pytest.mark.parametrize("garbled", [None, b"Initial Transient Solution", ""])
def test_garbled_log_is_refused(garbled):
    with pytest.raises(BenchError):
        wake_bench.check_log(garbled)


def test_command_reads_the_run_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_bench.main([]) == 1
    assert "run.log is missing" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(GOOD)
    assert wake_bench.main([]) == 0
    assert capsys.readouterr().out.strip() == "op_fallbacks = 0"
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + GOOD)
    assert wake_bench.main([]) == 1
    assert wake_bench.main(["extra"]) == 2
