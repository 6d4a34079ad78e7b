"""lean_bias.budget: the stop-time rewrite of a signoff deck and its failures."""
import pytest

from lean_bias.benches import BenchError
from lean_bias.budget import measure, set_stop


def test_set_stop():
    text = "t\n.tran 20p 1.02u 0 20p\n.end\n"
    assert ".tran 20p 200n 0 20p" in set_stop(text, "200n")


@pytest.mark.parametrize("text", ["t\n.end\n", ".tran 20p 1u\n.tran 20p 2u\n", ".tran 20p\n"])
def test_no_or_two_or_garbled_tran_fails(text):
    with pytest.raises(BenchError):
        set_stop(text, "200n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="no run.sp"):
        measure(str(tmp_path / "none"), "200n", str(tmp_path / "work"))
