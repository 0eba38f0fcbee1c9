import functools
import sys


class RumpaError(Exception):
    """A fault in the inputs that the user can mend: a missing file, a garbled entry, an unset variable."""


def command(function):
    """Run a command's main, turning a RumpaError into a one-line message and exit status 2."""

    @functools.wraps(function)
    def main(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except RumpaError as error:
            print(f"rumpa: error: {error}", file=sys.stderr)
            sys.exit(2)

    return main
