import ast
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "ovaltank"


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def project_imports(name):
    """(imported module, line, whether the import sits inside a function or class) for one module."""
    path = MODULES[name]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = []

    def targets(node):
        if isinstance(node, ast.Import):
            return [alias.name for alias in node.names]
        base = node.module or ""
        if node.level:
            parts = package.split(".")
            base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
        return [f"{base}.{alias.name}" if f"{base}.{alias.name}" in MODULES else base for alias in node.names]

    def visit(node, nested):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.extend((target, child.lineno, nested) for target in set(targets(child)) if target in MODULES)
            else:
                visit(child, nested or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)))

    visit(ast.parse(path.read_text()), False)
    return found


def test_project_imports_sit_at_the_top_of_each_module():
    nested = [f"{name}:{line} imports {target}" for name in MODULES
              for target, line, inside in project_imports(name) if inside]
    assert nested == []


def test_project_imports_form_no_cycle():
    graph = {name: sorted({target for target, _, _ in project_imports(name)}) for name in MODULES}
    cycles, state = [], {}

    def visit(name, path):
        state[name] = "open"
        for target in graph[name]:
            if state.get(target) == "open":
                cycles.append(" -> ".join(path[path.index(target):] + [target]))
            elif target not in state:
                visit(target, path + [target])
        state[name] = "done"

    for name in graph:
        if name not in state:
            visit(name, [name])
    assert cycles == []


def test_each_module_imports_alone():
    # each module in a fresh interpreter state, so that one module's imports don't satisfy another's
    script = "\n".join([
        "import importlib, sys",
        f"for name in {sorted(MODULES)!r}:",
        "    for loaded in [key for key in sys.modules if key == 'ovaltank' or key.startswith('ovaltank.')]:",
        "        del sys.modules[loaded]",
        "    importlib.import_module(name)",
    ])
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
