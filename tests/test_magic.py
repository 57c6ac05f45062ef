"""absent_clock.magic.run_magic: Magic in batch with the kit's rcfile, failing loudly on each cause (the
project's architecture, section 4, "Output"). Every run is in tmp_path; build/ is not touched."""

import os

import pytest

from absent_clock import magic
from absent_clock.errors import FlowError

WRITE = "set f [open {out} w]\nputs $f ok\nclose $f\n"


def probe(tmp_path, body):
    """A Magic Tcl script in tmp_path, and the output file it may write."""
    out = tmp_path / "out.txt"
    script = tmp_path / "probe.tcl"
    script.write_text(body.format(out=out))
    return script, out


def fails(script, cwd, out, pattern):
    with pytest.raises(FlowError, match=pattern) as caught:
        magic.run_magic(script, cwd, [out])
    return str(caught.value)


def test_a_script_that_writes_its_output_passes(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is unset: run_magic needs the kit's rcfile"
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    magic.run_magic(script, tmp_path, [out])
    assert out.read_text() == "ok\n"
    assert (tmp_path / "probe.magic.txt").is_file()


def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(script, tmp_path, out, r"^PDK_ROOT is not set")
    assert not out.exists()


def test_rcfile_of_a_wrong_kit_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    monkeypatch.setattr(magic, "KIT", "nokit")
    fails(script, tmp_path, out, r"nokit/libs\.tech/magic/nokit\.magicrc: the kit's Magic rcfile is missing")
    assert not out.exists()


def test_magic_missing_from_path_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    fails(script, tmp_path, out, r"^magic: the Magic binary is not on PATH")
    assert not out.exists()


def test_a_script_that_exits_non_zero_fails(tmp_path):
    script, out = probe(tmp_path, WRITE + "exit 3\n")
    message = fails(script, tmp_path, out, r"probe\.tcl: magic exited with 3")
    assert "Magic" in message  # the tail of Magic's log is in the message


def test_an_output_not_written_fails_and_a_stale_copy_does_not_count(tmp_path):
    script, out = probe(tmp_path, "quit -noprompt\n")
    out.write_text("from an earlier run\n")
    fails(script, tmp_path, out, r"probe\.tcl: magic did not write .*out\.txt")
    assert not out.exists()


def test_an_output_older_than_the_script_fails(tmp_path):
    script, out = probe(tmp_path, WRITE + "file mtime {out} 0\nquit -noprompt\n")
    fails(script, tmp_path, out, r"probe\.tcl: .*out\.txt is older than the script")


