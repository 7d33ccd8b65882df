from pathlib import Path

from irlpi.errors import IrlpiError

# the checkout holding pyproject.toml above the package, whatever the current folder
ROOT = Path(__file__).resolve().parent.parent


def project_path(relative):
    return ROOT / relative


def default_input(relative, option, folder=False):
    """A default input of the project, found from the project root; a missing one names the option to give."""
    if not (ROOT / "pyproject.toml").is_file():
        raise IrlpiError(f"irlpi is installed outside its project folder, so {relative} has no default; "
                         f"give {option}")
    path = project_path(relative)
    if not (path.is_dir() if folder else path.is_file()):
        kind = "folder" if folder else "file"
        raise IrlpiError(f"the project root {ROOT} holds no {kind} {relative}; give {option}")
    return path
