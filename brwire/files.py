import os
import tempfile
from pathlib import Path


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
