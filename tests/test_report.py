"""The report's reading of a .ci/run log: the CPU time block is quoted whole, and a log without it fails."""
import pytest

from lithe_sigma.report.markdown import ci_times

BLOCK = """== CPU time per step (seconds, children included)
make-test        user     50.0  sys     3.0  wall     40.0
sample           user    900.0  sys    10.0  wall    480.0
all              user    950.0  sys    13.0  wall      520
CI: pass"""


def test_block_is_quoted(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("== make-test\n...\n\n" + BLOCK + "\n")
    assert ci_times(log) == BLOCK.splitlines()[1:]


@pytest.mark.parametrize("text", ["== make-test\nno block here\n", BLOCK.rsplit("\n", 1)[0] + "\n"])
def test_missing_block_or_verdict_fails(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        ci_times(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ci_times(tmp_path / "none.log")
