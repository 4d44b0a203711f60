"""The one error type the CLI turns into a one-line message and a non-zero exit."""


class SiloopError(Exception):
    """A user-facing failure: bad input, a missing kit file, a failed tool run."""
