# ----------------------------------------------------------------------
# scripts.py    load project scripts as modules for tests
# ----------------------------------------------------------------------
import importlib.util
import os
import sys

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = sys.executable


def load(name, path):
    """Import a script that is not part of a package, by its path."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
