import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "python" / "receiver_measure"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem not in ("__init__", "__main__"))


def imported_modules(path):
    """The package's own modules that one module imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("receiver_measure."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("receiver_measure."))
    return found & set(MODULES)


def circle(graph):
    """One chain of modules that leads back to its start, or None."""
    state = {}

    def visit(module, chain):
        state[module] = "open"
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                return chain[chain.index(target):] + [target]
            if target not in state:
                found = visit(target, chain + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_circle_found_in_a_known_graph():
    assert circle({"benches": {"budget"}, "budget": {"noise_table"}, "noise_table": set()}) is None
    assert circle({"benches": {"budget"}, "budget": {"benches"}}) == ["benches", "budget", "benches"]


def test_package_imports_read_top_down():
    graph = {module: imported_modules(PACKAGE / f"{module}.py") for module in MODULES}
    assert circle(graph) is None


@pytest.mark.parametrize("module", MODULES)
def test_module_imports_alone(module):
    environment = {**os.environ, "PYTHONPATH": str(PACKAGE.parent), "MPLBACKEND": "Agg"}
    done = subprocess.run(
        [sys.executable, "-c", f"import receiver_measure.{module}"],
        capture_output=True, text=True, env=environment, timeout=120,
    )
    assert done.returncode == 0, done.stderr
