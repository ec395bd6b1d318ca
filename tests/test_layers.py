import ast

from nadir_load.config import ROOT


def imports_of(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def test_nothing_imports_the_command_line():
    found = [str(path.relative_to(ROOT)) for path in sorted((ROOT / "nadir_load").rglob("*.py"))
             if path.name != "cli.py" and "nadir_load.cli" in imports_of(path)]
    assert found == []


def test_imports_of_sees_both_forms(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("def f():\n    from nadir_load import cli\n\nimport nadir_load.cli as c\n")
    assert "nadir_load.cli" in imports_of(path)
    path.write_text("from nadir_load.cli import main\n")
    assert "nadir_load.cli" in imports_of(path)
