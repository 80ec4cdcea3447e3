# ============================================================================
# rtl.py    sequencer benches in Icarus and their transcripts
# ============================================================================

import argparse
import dataclasses
import re
import subprocess
from pathlib import Path

from . import spice
from .spice import BenchError

ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple


BENCHES = {
    "seq_rtl":   Bench("gigrx_seq_tb", ("rtl/tb/gigrx_seq_tb.sv", "rtl/gigrx_channel.sv", "rtl/gigrx_seq.sv")),
    "seq_reset": Bench("gigrx_seq_reset_tb", ("rtl/tb/gigrx_seq_reset_tb.sv", "rtl/gigrx_channel.sv", "rtl/gigrx_seq.sv")),
}

# ----------------------------------------------------------------------------
# Transcripts
# ----------------------------------------------------------------------------

LANE    = re.compile(r"^lane \w+ +latency \d+ +rise_ns \d+\.\d +fall_ns \d+\.\d$")
CASE    = re.compile(r"^case (\w+) +(pass|FAIL)(?: +(\S.*))?$")
COUNT   = re.compile(r"^(\w+) = (\d+)$")
UNKNOWN = re.compile(r"^unknown at \d+\.\d+ ns after .+$")

BENCH_COUNTS = ("cases", "failures")
RESET_COUNTS = ("edges_checked", "changes_checked", "runs_completed", "unknown_outputs")


def _lines(text):
    return [line.rstrip() for line in text.split("\n") if line.strip()]


def _closing_counts(lines, names, bench):
    """The counts that end a transcript, in their order; a transcript without them did not finish."""
    tail = lines[-len(names):] if len(lines) >= len(names) else []
    found = [COUNT.match(line) for line in tail]
    if not all(found) or [match[1] for match in found] != list(names):
        raise BenchError(f"{bench} did not finish: its transcript does not end with {', '.join(names)}")
    return {match[1]: int(match[2]) for match in found}


@dataclasses.dataclass(frozen=True)
class Transcript:
    lanes: list
    cases: list
    failures: int


def read_bench_transcript(text):
    """Lanes and cases of the seq_rtl transcript, each case as (name, passed, note)."""
    lines = _lines(text)
    counts = _closing_counts(lines, BENCH_COUNTS, "seq_rtl")

    lanes, cases = [], []
    for line in lines[:-len(BENCH_COUNTS)]:
        if LANE.match(line):
            lanes.append(line)
            continue
        match = CASE.match(line)
        if not match:
            raise BenchError(f"seq_rtl printed a line that is not a lane, a case or a count: {line!r}")
        name, passed, note = match[1], match[2] == "pass", match[3] or ""
        if passed == bool(note):
            raise BenchError(f"case {name} must carry a note when it fails and none when it passes")
        if any(name == seen for seen, _, _ in cases):
            raise BenchError(f"case {name} is printed twice")
        cases.append((name, passed, note))

    if not cases:
        raise BenchError("seq_rtl ran no case")
    if counts["cases"] != len(cases):
        raise BenchError(f"seq_rtl counts {counts['cases']} cases but printed {len(cases)}")
    failed = sum(not passed for _, passed, _ in cases)
    if counts["failures"] != failed:
        raise BenchError(f"seq_rtl counts {counts['failures']} failures but printed {failed} failed cases")
    return Transcript(lanes, cases, failed)


def read_reset_transcript(text):
    """Counts of the seq_reset transcript; a test that saw no whole run is refused."""
    lines = _lines(text)
    counts = _closing_counts(lines, RESET_COUNTS, "seq_reset")

    reported = 0
    for line in lines[:-len(RESET_COUNTS)]:
        if not UNKNOWN.match(line):
            raise BenchError(f"seq_reset printed a line that is not an unknown output or a count: {line!r}")
        reported += 1

    if counts["edges_checked"] == 0:
        raise BenchError("seq_reset checked no clock edge")
    if counts["runs_completed"] == 0:
        raise BenchError("seq_reset saw no run reach DONE, so the outputs were not followed through a run")
    if (reported == 0) != (counts["unknown_outputs"] == 0) or reported > counts["unknown_outputs"]:
        raise BenchError(f"seq_reset counts {counts['unknown_outputs']} unknown outputs but reported {reported}")
    return counts


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def _run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None


def compile_bench(name, folder, root=ROOT):
    bench = BENCHES[name]
    sources = [Path(root) / source for source in bench.sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"{name} needs {', '.join(missing)}, which does not exist")

    program = Path(folder) / f"{name}.vvp"
    program.unlink(missing_ok=True)
    done = _run(["iverilog", "-g2012", "-s", bench.top, "-o", str(program)] + [str(source) for source in sources], folder)
    (Path(folder) / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        message = next((line for line in (done.stderr + done.stdout).split("\n") if line.strip()), "no message")
        raise BenchError(f"iverilog could not build {name}: {message}")
    return program


def simulate(name, program, folder):
    """The simulation's own stdout; its stderr is kept apart and must be empty."""
    done = _run(["vvp", "-n", str(program)], folder)
    stdout_path, stderr_path = Path(folder) / f"{name}.stdout", Path(folder) / f"{name}.stderr"
    stdout_path.write_text(done.stdout)
    stderr_path.write_text(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {name}; see {stdout_path} and {stderr_path}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr on {name}: {done.stderr.strip().splitlines()[0]}")
    return done.stdout


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_folder(given):
    if given is not None:
        given.mkdir(parents=True, exist_ok=True)
        return given.resolve()
    return spice.environment_path("SIGNOFF_DIR", folder=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.rtl", description="sequencer benches in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, help="run folder; default $SIGNOFF_DIR")
    options = parser.parse_args()

    folder = run_folder(options.out)
    transcript = simulate(options.bench, compile_bench(options.bench, folder), folder)

    if options.bench == "seq_rtl":
        result = read_bench_transcript(transcript)
        for line in result.lanes:
            print(line)
        for name, passed, note in result.cases:
            print(f"case {name:<28} {'pass' if passed else 'FAIL ' + note}")
        print(f"cases = {len(result.cases)}")
        print(f"failures = {result.failures}")
    else:
        for name, value in read_reset_transcript(transcript).items():
            print(f"{name} = {value}")


if __name__ == "__main__":
    spice.main_guard(main)
