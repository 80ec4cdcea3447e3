# ============================================================================
# test_rtl.py    transcripts of the sequencer benches in Icarus
# ============================================================================

import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from gigrx import rtl
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def transcript(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# seq_rtl transcript
# ----------------------------------------------------------------------------

def test_failed_cases_counted():
    result = rtl.read_bench_transcript(transcript("seq_rtl_two_failed.txt"))
    assert result.failures == 2
    assert [name for name, passed, _ in result.cases if not passed] == ["flip_1_last", "pass_low_after_failed_run"]
    assert result.cases[1][2] == "ff_cold: pass 1 with err 1 (1 more)"
    assert len(result.lanes) == 2


def test_every_case_passing():
    text = transcript("seq_rtl_two_failed.txt")
    text = re.sub(r"FAIL .*", "pass", text).replace("failures = 2", "failures = 0")
    result = rtl.read_bench_transcript(text)
    assert result.failures == 0 and len(result.cases) == 4


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = 1"),
    ("failures = 2", "failures = 3"),
    ("cases = 4", "cases = 5"),
    ("cases = 4", "cases = 3"),
])
def test_counts_that_disagree_with_the_cases(old, new):
    with pytest.raises(BenchError, match="counts"):
        rtl.read_bench_transcript(transcript("seq_rtl_two_failed.txt").replace(old, new))


def test_unfinished_simulation():
    with pytest.raises(BenchError, match="did not finish"):
        rtl.read_bench_transcript(transcript("seq_rtl_unfinished.txt"))


def test_garbled_case():
    with pytest.raises(BenchError, match="not a lane, a case or a count"):
        rtl.read_bench_transcript(transcript("seq_rtl_garbled.txt"))


def test_counts_out_of_order():
    text = transcript("seq_rtl_two_failed.txt").replace("cases = 4\nfailures = 2", "failures = 2\ncases = 4")
    with pytest.raises(BenchError, match="did not finish"):
        rtl.read_bench_transcript(text)


def test_stray_line_in_the_transcript():
    text = transcript("seq_rtl_two_failed.txt").replace("case clean_run", "VCD info: dumpfile opened\ncase clean_run")
    with pytest.raises(BenchError, match="not a lane"):
        rtl.read_bench_transcript(text)


@pytest.mark.parametrize("old, new", [
    ("pass_low_after_failed_run    FAIL ff_cold: pass 1 at 194703.1 ns, expected 0 (2 of 40 checks)",
     "pass_low_after_failed_run    FAIL"),
    ("clean_run                    pass", "clean_run                    pass but late"),
    ("test_falls_mid_run", "clean_run"),
])
def test_malformed_cases(old, new):
    with pytest.raises(BenchError):
        rtl.read_bench_transcript(transcript("seq_rtl_two_failed.txt").replace(old, new))


def test_no_case_at_all():
    with pytest.raises(BenchError, match="no case"):
        rtl.read_bench_transcript("cases = 0\nfailures = 0\n")


def test_empty_transcript():
    with pytest.raises(BenchError, match="did not finish"):
        rtl.read_bench_transcript("")


# ----------------------------------------------------------------------------
# seq_reset transcript
# ----------------------------------------------------------------------------

def test_unknown_outputs_counted():
    counts = rtl.read_reset_transcript(transcript("seq_reset_three_unknown.txt"))
    assert counts["unknown_outputs"] == 3
    assert counts["edges_checked"] == 3232 and counts["runs_completed"] == 1


def test_clean_reset():
    text = "\n".join(line for line in transcript("seq_reset_three_unknown.txt").split("\n")
                     if not line.startswith("unknown at"))
    assert rtl.read_reset_transcript(text.replace("unknown_outputs = 3", "unknown_outputs = 0"))["unknown_outputs"] == 0


def test_reset_without_a_whole_run():
    with pytest.raises(BenchError, match="no run"):
        rtl.read_reset_transcript(transcript("seq_reset_no_run.txt"))


def test_reset_without_edges():
    with pytest.raises(BenchError, match="no clock edge"):
        rtl.read_reset_transcript(transcript("seq_reset_three_unknown.txt").replace("edges_checked = 3232", "edges_checked = 0"))


def test_unknowns_reported_but_not_counted():
    with pytest.raises(BenchError, match="unknown outputs"):
        rtl.read_reset_transcript(transcript("seq_reset_three_unknown.txt").replace("unknown_outputs = 3", "unknown_outputs = 0"))


def test_unfinished_reset():
    text = transcript("seq_reset_three_unknown.txt").replace("unknown_outputs = 3\n", "")
    with pytest.raises(BenchError, match="did not finish"):
        rtl.read_reset_transcript(text)


def test_garbled_reset():
    text = transcript("seq_reset_three_unknown.txt").replace("unknown_outputs = 3", "unknown_outputs = three")
    with pytest.raises(BenchError):
        rtl.read_reset_transcript(text)


# ----------------------------------------------------------------------------
# Command line against stand-in tools
# ----------------------------------------------------------------------------

# iverilog writes the file named by -o; vvp prints STAND_IN_STDOUT and
# STAND_IN_STDERR and exits with STAND_IN_EXIT.
STAND_IN_IVERILOG = r'''#!PYTHON
import sys
from pathlib import Path
arguments = sys.argv[1:]
Path(arguments[arguments.index("-o") + 1]).write_text("stand-in program\n")
'''

STAND_IN_VVP = r'''#!PYTHON
import os, sys
from pathlib import Path
sys.stdout.write(Path(os.environ["STAND_IN_STDOUT"]).read_text())
sys.stderr.write(os.environ.get("STAND_IN_STDERR", ""))
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
'''


@pytest.fixture
def tools(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", STAND_IN_IVERILOG), ("vvp", STAND_IN_VVP)):
        program = folder / name
        program.write_text(text.replace("PYTHON", sys.executable))
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return folder


def command(tools, tmp_path, bench, stdout_case, **extra):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT),
                       SIGNOFF_DIR=str(run), STAND_IN_STDOUT=str(CASES / stdout_case), **extra)
    return subprocess.run([sys.executable, "-m", "gigrx.rtl", bench], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_prints_the_failures(tools, tmp_path):
    done = command(tools, tmp_path, "seq_rtl", "seq_rtl_two_failed.txt")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout) == [("cases", "4"), ("failures", "2")]
    assert (tmp_path / "run" / "seq_rtl.stdout").read_text() == transcript("seq_rtl_two_failed.txt")


def test_command_prints_the_unknown_outputs(tools, tmp_path):
    done = command(tools, tmp_path, "seq_reset", "seq_reset_three_unknown.txt")
    assert done.returncode == 0, done.stderr
    assert dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))["unknown_outputs"] == "3"


@pytest.mark.parametrize("bench, stdout_case, extra", [
    ("seq_rtl", "seq_rtl_unfinished.txt", {}),
    ("seq_rtl", "seq_rtl_unfinished.txt", {"STAND_IN_EXIT": "1"}),
    ("seq_rtl", "seq_rtl_two_failed.txt", {"STAND_IN_EXIT": "1"}),
    ("seq_rtl", "seq_rtl_two_failed.txt", {"STAND_IN_STDERR": "FATAL: gigrx_seq_tb.sv:1: stopped\n"}),
    ("seq_rtl", "seq_rtl_garbled.txt", {}),
    ("seq_reset", "seq_reset_no_run.txt", {}),
])
def test_command_refuses_a_failed_simulation(tools, tmp_path, bench, stdout_case, extra):
    done = command(tools, tmp_path, bench, stdout_case, **extra)
    assert done.returncode != 0 and done.stdout == ""


def test_command_without_a_simulator(tools, tmp_path):
    (tools / "iverilog").unlink()
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PATH=str(tools), PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run),
                       STAND_IN_STDOUT=str(CASES / "seq_rtl_two_failed.txt"))
    done = subprocess.run([sys.executable, "-m", "gigrx.rtl", "seq_rtl"], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0 and done.stdout == "" and "iverilog" in done.stderr


def test_command_without_a_run_folder(tools, tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment.update(PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "gigrx.rtl", "seq_rtl"], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_missing_source(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        rtl.compile_bench("seq_rtl", tmp_path, root=tmp_path)
