class IrlpiError(Exception):
    """An error the user can act on; the command prints it and exits non-zero."""


class InputError(IrlpiError):
    """A file that is missing or cannot be parsed, named with its line."""

    def __init__(self, message, path=None, line=None):
        self.path = path
        self.line = line
        self.reason = message
        where = ""
        if path is not None:
            where = f"{path}:{line}: " if line is not None else f"{path}: "
        super().__init__(where + message)


class SimulationError(IrlpiError):
    """An ngspice run that failed; no value is taken from it."""
