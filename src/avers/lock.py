import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

NAME = ".avers.lock"


class LockError(Exception):
    """A build folder that cannot be written, or that another run holds."""


@contextmanager
def held(out: Path, command: str):
    """Create the build folder and hold its lock while the block runs.

    The kernel drops a flock when its holder ends, kill -9 included, so a lock is never left stale.
    """
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise LockError(f"--out {out} is a file, not a folder")
    try:
        out.mkdir(parents=True, exist_ok=True)
        descriptor = os.open(out / NAME, os.O_RDWR | os.O_CREAT, 0o644)
    except OSError as error:
        raise LockError(f"--out {out} cannot be written: {error.strerror}") from None
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.pread(descriptor, 4096, 0).decode(errors="replace").strip() or "another process"
            raise LockError(f"--out {out} is in use by {holder}; wait for it to end or give another --out") from None
        since = time.strftime("%Y-%m-%d %H:%M:%S", time.localtime())
        os.ftruncate(descriptor, 0)
        os.pwrite(descriptor, f"pid {os.getpid()} ({command}, since {since})\n".encode(), 0)
        yield
    finally:
        os.close(descriptor)
