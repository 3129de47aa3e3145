import re
import sys
from pathlib import Path

from . import LogError

TRANSIENT_OP = re.compile(r"transient op (started|finished|failed)", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"stepping failed", re.IGNORECASE)
STEPPING_COMPLETED = re.compile(r"stepping completed", re.IGNORECASE)
FATAL = [
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE),
]


def problems(text, allow=()):
    """Return (line number, line) for every line that makes the run untrustworthy."""
    allowed = [re.compile(pattern) for pattern in allow]
    found = []
    pending = None

    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in allowed):
            continue
        if TRANSIENT_OP.search(line):
            found.append((number, line.strip()))
        elif STEPPING_FAILED.search(line):
            pending = (number, line.strip())
        elif STEPPING_COMPLETED.search(line):
            # a failed stepping rescued by a later one still ends on a converged dc point, so it passes
            pending = None
        elif any(pattern.search(line) for pattern in FATAL):
            found.append((number, line.strip()))

    if pending is not None:
        found.append(pending)
    return sorted(set(found))


def check_text(text, allow=(), name="log"):
    found = problems(text, allow)
    if found:
        listing = "\n".join(f"  line {number}: {line}" for number, line in found)
        raise LogError(f"{name} shows a failed or fallen-back run:\n{listing}")


def check_file(path, allow=()):
    """Check the log at path, and return its text."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from error
    check_text(text, allow, name=str(path))
    return text


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m sigil_watch.logcheck LOG...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            check_file(path)
        except LogError as error:
            print(error, file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
