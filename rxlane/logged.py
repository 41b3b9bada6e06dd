"""One tool of a command bench, run from the repository root with its output kept in a log."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_logged(arguments: list[str], log: Path, what: str, error: type[Exception],
               environment: dict | None = None) -> str:
    """Runs the tool, writes its stdout and stderr to log and returns its stdout.

    A tool that can't start or exits non-zero raises the bench's own error type, naming what it was.
    """
    try:
        finished = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                                  env={**os.environ, **(environment or {})})
    except FileNotFoundError as missing:
        raise error(f"{what}: {missing}") from None
    log.write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise error(f"{what} failed with exit {finished.returncode}, see {log}")
    return finished.stdout
