# Accuracy limits

from .kit import KitError, read_toml, root


def accuracy_path():
    return root() / "spec" / "accuracy.toml"


def limits(path=None):
    """Every section of spec/accuracy.toml; a missing or garbled file fails naming it."""
    return read_toml(path or accuracy_path())


def accuracy(section, path=None):
    """One section of spec/accuracy.toml; a missing section fails naming the file."""
    found = limits(path).get(section)
    if not isinstance(found, dict):
        raise KitError(f"{path or accuracy_path()} has no [{section}]")
    return found
