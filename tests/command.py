import io
import os
from contextlib import redirect_stderr, redirect_stdout


def run_main(main, argv, environment, removed=()):
    """Runs a command bench's main() with its environment, and returns its exit code,
    the figures that it printed as 'name = value', and its error stream."""
    saved = dict(os.environ)
    for name in removed:
        os.environ.pop(name, None)
    os.environ.update(environment)
    out, err = io.StringIO(), io.StringIO()
    try:
        with redirect_stdout(out), redirect_stderr(err):
            code = main(argv)
    finally:
        os.environ.clear()
        os.environ.update(saved)
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err.getvalue()
