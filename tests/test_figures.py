"""korva.figures: a run folder's post.log read into figures."""

import pytest

from korva.figures import FiguresError, read_post_log


class OwnError(Exception):
    pass


def test_known_answer(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("snm_mv = 181.9\n\n  wm_mv=-4.5e-1 \nva_mv = 809.2\n")
    assert read_post_log(log) == {"snm_mv": 181.9, "wm_mv": -0.45, "va_mv": 809.2}


def test_missing_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="no "):
        read_post_log(tmp_path / "post.log")


@pytest.mark.parametrize("text", ["snm_mv 181.9\n", "snm_mv = 18x\n", "snm_mv = nan\n", "snm_mv = inf\n",
                                  "Error: no such vector\n"])
def test_garbled_line_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text("va_mv = 809.2\n" + text)
    with pytest.raises(FiguresError):
        read_post_log(log)


def test_caller_error_class(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("snm_mv = ?\n")
    with pytest.raises(OwnError, match="line 1"):
        read_post_log(log, OwnError)
