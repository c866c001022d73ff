import os
import stat
import tempfile
from pathlib import Path


class FileError(Exception):
    pass


def replace_text(path, text):
    """Puts text at path through a temporary file of this writer's own, beside it in the same folder.

    Runs that share a clone may write the same report at once, so each takes a fresh temporary name
    and the last os.replace wins whole.
    """
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_if_changed(path, text):
    """Writes text to path, unless path holds exactly that text."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    try:
        replace_text(path, text)
    except OSError as error:
        raise FileError(f"{path} cannot be written: {error.strerror}") from None
    return True


def _is_folder(path):
    """True for a folder, False for anything else that exists, None when nothing is there."""
    try:
        return stat.S_ISDIR(os.stat(path).st_mode)
    except (FileNotFoundError, NotADirectoryError):
        return None
    except OSError as error:
        raise FileError(f"{path} cannot be read: {error.strerror}") from None


def _probe(folder, path):
    # a trial file, because os.access goes by the mode bits where a file system may still refuse
    try:
        handle, trial = tempfile.mkstemp(prefix=".brwire.", suffix=".probe", dir=folder)
        os.close(handle)
        os.unlink(trial)
    except OSError as error:
        raise FileError(f"{path} cannot be written: folder {folder}: {error.strerror}") from None


def _existing(path, start):
    """The nearest of start and its parents that exists, which must be a folder."""
    for place in (start, *start.parents):
        kind = _is_folder(place)
        if kind is None:
            continue
        if not kind:
            what = "it" if place == path else place
            raise FileError(f"{path} cannot be written: {what} is a file, not a folder")
        return place
    raise FileError(f"{path} cannot be written: no part of it exists")


def check_file(path):
    """Stops unless a file can be written at path, in a folder that exists already."""
    path = Path(path)
    if _is_folder(path):
        raise FileError(f"{path} cannot be written: it is a folder, not a file")
    folder = _existing(path, path.parent)
    if folder != path.parent:
        raise FileError(f"{path} cannot be written: folder {path.parent} does not exist")
    _probe(folder, path)


def check_folder(path, make=True):
    """Stops unless files can be written in the folder at path, which is made later when make is true."""
    path = Path(path)
    folder = _existing(path, path)
    if folder != path and not make:
        raise FileError(f"{path} cannot be written: the folder does not exist")
    _probe(folder, path)
