"""A result that two benches of one signoff run need at the same corner, computed once.

The first bench to ask takes the lock and computes it; the other waits on the lock and reads the result. The
folder lies two levels above $SIGNOFF_DIR, so that it belongs to that run alone, and is named by the corner and
a hash of everything the result depends on, so that a changed netlist computes it again.
"""
import hashlib
import os
import pickle
import time
from pathlib import Path


class SharedError(RuntimeError):
    pass


def shared_folder(kind, parts):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    return Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent / kind / f"{corner}_{digest.hexdigest()[:16]}"


def without_comments(path):
    """A netlist's text less its comment lines: each bench's copy names the bench in its first line."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*")).encode()


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def computed_once(folder, compute, poll_s):
    """compute()'s result, and whether this bench computed it. A failure of the bench that computes fails both."""
    folder.mkdir(parents=True, exist_ok=True)
    result, failure, lock = folder / "result.pickle", folder / "failure.txt", folder / "lock"
    try:
        handle = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
    except FileExistsError:
        handle = None
    if handle is not None:
        os.write(handle, f"{os.getpid()}\n{os.environ.get('SIGNOFF_DIR', '')}\n".encode())
        os.close(handle)
        try:
            value = compute()
        except BaseException as error:
            failure.write_text(f"{error} (in {os.environ.get('SIGNOFF_DIR', '')})\n")
            raise
        staged = folder / "result.pickle.part"
        staged.write_bytes(pickle.dumps(value))
        staged.rename(result)
        return value, True

    # WAIT FOR THE OTHER BENCH
    while True:
        if result.exists():
            return pickle.loads(result.read_bytes()), False
        if failure.exists():
            raise SharedError(f"the shared result in {folder} failed: {failure.read_text().strip()}")
        words = lock.read_text().split()
        if words and not running(int(words[0])) and not result.exists() and not failure.exists():
            raise SharedError(f"the bench that held {lock} ended without a result")
        time.sleep(poll_s)
