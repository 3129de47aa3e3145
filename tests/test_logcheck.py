import pytest

from sigil_watch import LogError, logcheck


def log_of(ngspice_run, deck):
    return ngspice_run(deck) / f"{deck}.log"


def test_clean_log_passes(ngspice_run):
    logcheck.check_file(log_of(ngspice_run, "rc_step"))


def test_transient_op_fallback_fails(ngspice_run):
    path = log_of(ngspice_run, "op_fallback")
    assert "Transient op" in path.read_text()
    with pytest.raises(LogError, match="Transient op"):
        logcheck.check_file(path)


def test_stepping_rescued_by_source_stepping_passes(ngspice_run):
    path = log_of(ngspice_run, "op_rescued")
    text = path.read_text()
    assert "gmin stepping failed" in text and "Source stepping completed" in text
    logcheck.check_file(path)


def test_timestep_too_small_fails(ngspice_run):
    with pytest.raises(LogError, match="(?i)timestep too small"):
        logcheck.check_file(log_of(ngspice_run, "timestep_abort"))


def test_stepping_failure_without_rescue_fails():
    text = (
        "Note: Starting dynamic gmin stepping\n"
        "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting source stepping\n"
        "Warning: source stepping failed\n"
    )
    with pytest.raises(LogError, match="source stepping failed"):
        logcheck.check_text(text)


def test_error_line_fails():
    text = "No. of Data Rows : 3020\n\nError: measure  tcross  when(WHEN) : out of interval\n"
    with pytest.raises(LogError, match="out of interval"):
        logcheck.check_text(text)
    logcheck.check_text(text, allow=[r"measure\s+tcross"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError):
        logcheck.check_file(tmp_path / "absent.log")
    assert logcheck.main([str(tmp_path / "absent.log")]) == 1
