import functools
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from avers import build, characterise, kit, lock, spice

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SECOND = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
AT = "1.8V,25C"
POLLS = 200                  # of POLL_SECONDS each, while a child process is awaited
POLL_SECONDS = 0.1
LAUNCH = "from avers.cli import main; main()"
RUN_JOB = characterise.run_job


def avers(*arguments, **options):
    return subprocess.run([sys.executable, "-c", LAUNCH, *arguments], capture_output=True, text=True, **options)


def start(*arguments):
    """avers in its own process group, so a test can signal the group as a terminal would.

    A shell starts its background jobs with SIGINT ignored, and Python keeps that, so the child gets
    the default back to behave as if started from a terminal however the tests were launched.
    """
    return subprocess.Popen([sys.executable, "-c", LAUNCH, *arguments], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True,
                            preexec_fn=functools.partial(signal.signal, signal.SIGINT, signal.SIG_DFL))


def descendants(pid: int) -> dict[int, tuple[str, int]]:
    """Every process below pid, as pid -> (command name, parent pid)."""
    children = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                text = (entry / "stat").read_text()
            except OSError:
                continue
            name, rest = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
            children.setdefault(int(rest[1]), []).append((int(entry.name), name))
    found, stack = {}, [pid]
    while stack:
        parent = stack.pop()
        for child, name in children.get(parent, []):
            found[child] = (name, parent)
            stack.append(child)
    return found


def running(pid: int) -> bool:
    """Alive and not a zombie waiting to be reaped."""
    try:
        text = (Path("/proc") / str(pid) / "stat").read_text()
    except OSError:
        return False
    return text[text.rindex(")") + 2] != "Z"


def await_ngspice(process) -> dict[int, tuple[str, int]]:
    """Wait for an ngspice run under a worker, not the version probe that avers itself starts."""
    for _ in range(POLLS):
        found = descendants(process.pid)
        if any(name == "ngspice" and parent != process.pid for name, parent in found.values()):
            return found
        assert process.poll() is None, process.communicate()
        time.sleep(POLL_SECONDS)
    process.kill()
    pytest.fail(f"no ngspice under avers after {POLLS} polls")


def await_gone(pids) -> list[int]:
    for _ in range(POLLS):
        left = [pid for pid in pids if running(pid)]
        if not left:
            return []
        time.sleep(POLL_SECONDS)
    return left


def lib_arguments(out, *more):
    return ["lib", str(CASES / "cells_one.txt"), "--at", AT, "--netlist", "kit", "--out", str(out), *more]


@pytest.fixture(scope="module")
def cached(tmp_path_factory):
    """One cell built from the kit's netlist, whose cache serves every later run."""
    out = tmp_path_factory.mktemp("cached")
    run = avers(*lib_arguments(out, "--jobs", "1"))
    assert run.returncode == 0, run.stderr
    return out, run


@pytest.fixture
def copy(cached, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(cached[0], out)
    return out


# SUMMARY

def test_summary_of_a_simulated_build(cached):
    out, run = cached
    lines = run.stdout.splitlines()
    assert f"wrote {(out / 'lib' / 'tt_025C_1v80' / 'avers.lib').resolve()} with 1 cell" in lines
    summary = lines[-1]
    assert summary.startswith("simulated 1 ngspice job (") and "took 0 jobs (0 arc steps) from the cache" in summary


def test_options_after_the_command_on_a_cached_build(copy):
    run = avers("lib", str(CASES / "cells_one.txt"), "--at", AT, "--jobs", "1", "--out", str(copy),
                "--netlist", "kit")
    assert run.returncode == 0, run.stderr
    summary = run.stdout.splitlines()[-1]
    assert summary.startswith("simulated 0 ngspice jobs (0 arc steps), took 1 job (")
    assert "arc steps) from the cache" in summary and "ngspice analysis" not in summary


def test_options_after_the_command_win(copy, tmp_path):
    elsewhere = tmp_path / "unused"
    run = avers("--out", str(elsewhere), "--netlist", "extracted", *lib_arguments(copy))
    assert run.returncode == 0, run.stderr
    assert "took 1 job" in run.stdout and not elsewhere.exists()


# INTERRUPTS

def stop(process, send, children) -> list[str]:
    """Signal avers; returns its stderr lines once every process that was below it is gone.

    The parent is waited for alone, because a worker left running would hold its pipes open.
    """
    send(process.pid, signal.SIGINT)
    process.wait()
    left = await_gone(children)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    assert left == []
    _, stderr = process.communicate()
    assert process.returncode == 130, stderr
    return stderr.splitlines()


def interrupt(process, send) -> list[str]:
    return stop(process, send, await_ngspice(process))


def test_interrupt_of_the_process_group_stops_every_run(copy):
    process = start(*lib_arguments(copy, "--no-cache", "--jobs", "1"))
    assert interrupt(process, os.killpg) == ["avers: interrupted after 0 of 1 jobs; the running ones were stopped, "
                                             "and nothing was written"]


def test_interrupt_of_the_parent_alone_does_not_wait_for_queued_jobs(copy):
    second = copy / "two.txt"
    second.write_text(f"{CELL}\n{SECOND}\n")
    process = start("lib", str(second), "--at", AT, "--netlist", "kit", "--out", str(copy), "--no-cache",
                    "--jobs", "1")
    assert interrupt(process, os.kill) == ["avers: interrupted after 0 of 3 jobs; the running ones were stopped, "
                                           "and nothing was written"]
    assert not list((copy / "runs").glob(f"{SECOND}-*"))


def test_workers_and_ngspice_end_with_a_killed_parent(copy):
    process = start(*lib_arguments(copy, "--no-cache", "--jobs", "1"))
    children = await_ngspice(process)
    process.kill()
    process.wait()
    # Not communicate, because a worker left running would hold its pipes open and hang the test
    left = await_gone(children)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    process.stdout.close()
    process.stderr.close()
    assert left == []

    # The lock went with its holder
    run = avers("discover", CELL, "--netlist", "kit", "--out", str(copy))
    assert run.returncode == 0, run.stderr


# TWO BUILDS IN ONE FOLDER

def test_second_build_in_a_held_folder_is_refused(copy):
    first = start(*lib_arguments(copy, "--no-cache", "--jobs", "1"))
    children = await_ngspice(first)
    second = avers(*lib_arguments(copy))
    stop(first, os.killpg, children)
    assert second.returncode == 1
    lines = second.stderr.splitlines()
    assert len(lines) == 1, second.stderr
    assert lines[0].startswith(f"avers: error: --out {copy} is in use by pid {first.pid} (avers lib ")


def test_lock_names_its_holder(tmp_path):
    with lock.held(tmp_path, "avers lib held.txt --at 1.8V,25C"):
        with pytest.raises(lock.LockError, match=rf"in use by pid {os.getpid()} \(avers lib held.txt"):
            with lock.held(tmp_path, "avers lib other.txt"):
                pass
    with lock.held(tmp_path, "avers lib after.txt"):
        pass


# DAMAGED CACHE ENTRY

def test_damaged_cache_entry_is_named_set_aside_and_simulated_again(copy):
    entries = list((copy / "cache").glob("*.npz"))
    assert len(entries) == 1
    entry = entries[0]
    good = entry.read_bytes()
    entry.write_bytes(good[:len(good) // 2])
    run = avers(*lib_arguments(copy))
    assert run.returncode == 0, run.stderr
    warnings = [line for line in run.stderr.splitlines() if line.startswith("avers: warning: ")]
    assert len(warnings) == 1 and str(entry) in warnings[0], run.stderr
    assert run.stdout.splitlines()[-1].startswith("simulated 1 ngspice job")
    assert len(list((copy / "cache" / "damaged").iterdir())) == 1

    again = avers(*lib_arguments(copy))
    assert again.returncode == 0 and "took 1 job" in again.stdout, again.stderr
    assert "warning" not in again.stderr


# LEFT-OUT CELLS

def failing_second(job, *arguments):
    if job.cell == SECOND:
        raise spice.SpiceError("planted failure for the left-out test")
    return RUN_JOB(job, *arguments)


def test_left_out_cell_is_named_in_the_library(copy, monkeypatch):
    # At module level, because the pool pickles each task's function by name
    monkeypatch.setattr(characterise, "run_job", failing_second)
    summary = build.library([CELL, SECOND], kit.Corner("tt", 1.8, 25.0), "kit", copy, 1, plain=True,
                            command="avers lib two.txt")
    assert summary.written == [CELL] and list(summary.failed) == [SECOND]
    text = summary.path.read_text()
    comments = [line for line in text.splitlines() if line.startswith("/* Left out: ")]
    assert len(comments) == 1 and comments[0].startswith(f"/* Left out: {SECOND}, {SECOND}-tt_025C_1v80-")
    assert comments[0].endswith(": planted failure for the left-out test */")
    library = parse_liberty(text)
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == [CELL]


# FILES

def test_read_only_out_is_one_line():
    # Outside pytest's own folders, which only their owner may enter
    parent = Path(tempfile.mkdtemp(prefix="avers-read-only-"))
    try:
        parent.chmod(0o755)
        out = parent / "locked"
        out.mkdir(mode=0o555)
        out.chmod(0o555)
        arguments = ["discover", CELL, "--netlist", "kit", "--out", str(out)]
        if os.geteuid() == 0:
            # Root writes through file modes, so the run drops to nobody
            command = ["setpriv", "--reuid=65534", "--regid=65534", "--clear-groups", sys.executable, "-c", LAUNCH]
            run = subprocess.run(command + arguments, capture_output=True, text=True, cwd="/")
        else:
            run = avers(*arguments)
        assert run.returncode == 1
        assert run.stderr.splitlines() == [f"avers: error: --out {out} cannot be written: Permission denied"]
        assert not (out / lock.NAME).exists()
    finally:
        shutil.rmtree(parent)
