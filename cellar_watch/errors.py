"""Errors the command line turns into one line and exit 2, defined apart from the packages that
raise them (a command that never signs off does not import the sign-off to catch one)."""


class ReleaseError(RuntimeError):
    """A candidate that cannot be released as judged (unreadable, or missing what was judged)."""
