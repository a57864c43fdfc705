import ast
import subprocess
import sys

import pytest

from conftest import ROOT

PACKAGE = "saktile.sizing"
FOLDER = ROOT / "saktile" / "sizing"
MODULES = sorted(path.stem for path in FOLDER.glob("*.py") if path.stem != "__init__")


def sizing_imports(source):
    """The modules of saktile.sizing that a module's source imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = PACKAGE.rsplit(".", node.level - 1)[0] if node.level > 1 else PACKAGE
                base = f"{parent}.{base}" if base else parent
            names = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            parts = name.split(".")
            if ".".join(parts[:2]) == PACKAGE and len(parts) > 2 and parts[2] in MODULES:
                found.add(parts[2])
    return found


def graph():
    return {module: sizing_imports((FOLDER / f"{module}.py").read_text()) - {module} for module in MODULES}


def test_every_form_of_import_is_read():
    source = "\n".join([
        "import saktile.sizing.lookup",
        "from saktile.sizing import design as sizing, limits",
        "from saktile.sizing.sweep import DEVICES",
        "from . import model",
        "def late():",
        "    from .design import Mos",
        "import numpy",
    ])
    assert sizing_imports(source) == {"lookup", "design", "limits", "sweep", "model"}


@pytest.mark.parametrize("module", MODULES)
def test_module_imports_alone_in_a_fresh_interpreter(module):
    run = subprocess.run([sys.executable, "-c", f"import {PACKAGE}.{module}"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr


def test_no_module_imports_one_that_imports_it_back():
    imports = graph()
    assert {"design", "model", "lookup"} <= set(imports), imports
    cycles = []
    for module in MODULES:
        seen, todo = set(), list(imports[module])
        while todo:
            other = todo.pop()
            if other not in seen:
                seen.add(other)
                todo += imports[other]
        if module in seen:
            cycles.append(module)
    assert not cycles, {module: sorted(imports[module]) for module in cycles}
