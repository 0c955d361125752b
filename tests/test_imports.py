import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def modules(root, package):
    """Every module of the package under root, by dotted name, with the file that holds it."""
    folder = Path(root) / package
    if not (folder / "__init__.py").is_file():
        raise FileNotFoundError(f"{folder} is not a package")
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def imported(name, path, known):
    """The package's modules that one module imports anywhere in it, a function body included."""
    tree = ast.parse(path.read_text(), str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return {module for module in found if module in known and module != name}


def circles(root, package):
    """The first import circle found among the package's modules, as the list of modules around it, or None."""
    known = modules(root, package)
    edges = {name: sorted(imported(name, path, known)) for name, path in known.items()}
    state, trail = {}, []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in edges[name]:
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[name] = "done"
        trail.pop()
        return None

    for name in sorted(known):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_tisko_has_no_import_circle():
    assert circles(ROOT, "tisko") is None


def test_the_sizing_modules_are_walked():
    known = modules(ROOT, "tisko")
    assert "tisko.sizing.operating" in imported("tisko.sizing.offset", known["tisko.sizing.offset"], known)


@pytest.mark.parametrize("files, found", [
    ({"pkg/__init__.py": "", "pkg/first.py": "import pkg.second\n", "pkg/second.py": "from pkg import first\n"},
     ["pkg.first", "pkg.second", "pkg.first"]),
    ({"pkg/__init__.py": "", "pkg/first.py": "from pkg.second import value\n",
      "pkg/second.py": "def late():\n    from .first import name\n"},
     ["pkg.first", "pkg.second", "pkg.first"]),
    ({"pkg/__init__.py": "", "pkg/first.py": "from . import second\n", "pkg/second.py": "from pkg import third\n",
      "pkg/third.py": "import pkg.first as again\n"},
     ["pkg.first", "pkg.second", "pkg.third", "pkg.first"]),
    ({"pkg/__init__.py": "", "pkg/first.py": "from pkg.inner import second\n", "pkg/inner/__init__.py": "",
      "pkg/inner/second.py": "def late():\n    from .. import first\n"},
     ["pkg.first", "pkg.inner.second", "pkg.first"]),
])
def test_a_circle_is_found(tmp_path, files, found):
    assert circles(write(tmp_path, files), "pkg") == found


def test_a_chain_without_a_circle_passes(tmp_path):
    files = {"pkg/__init__.py": "", "pkg/first.py": "from pkg import second\nimport json\n",
             "pkg/second.py": "from pkg.third import name\n", "pkg/third.py": "name = 1\n"}
    assert circles(write(tmp_path, files), "pkg") is None


def test_a_garbled_module_fails(tmp_path):
    write(tmp_path, {"pkg/__init__.py": "", "pkg/first.py": "from pkg import (second\n"})
    with pytest.raises(SyntaxError):
        circles(tmp_path, "pkg")


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        circles(tmp_path, "pkg")
