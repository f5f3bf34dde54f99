# ==============================================================================
# scripts.py    Loader of the project's bench and tool scripts
# ==============================================================================

import importlib.util
from pathlib import Path


def load(path):
    """The script at PATH as a module of its own.

    benches/ and tools/ are not packages, and a test's loader does not put
    them on sys.path, so a script loads the ones that it uses by path. Each
    call executes the script afresh and gives a module of its own.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"script {path} is missing")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
