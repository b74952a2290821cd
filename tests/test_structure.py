import ast
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def imported_modules(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


@pytest.mark.parametrize("path", sorted(BENCHES.glob("*.py")), ids=lambda path: path.name)
def test_a_bench_imports_no_other_bench(path):
    others = {script.stem for script in BENCHES.glob("*.py")} - {path.stem}
    assert not imported_modules(path) & others


def test_the_import_reader_sees_both_forms(tmp_path):
    script = tmp_path / "entry.py"
    script.write_text("import vco\nfrom pump_currents import sequence\nfrom pll import spice\n")
    assert imported_modules(script) == {"vco", "pump_currents", "pll"}


def test_a_garbled_bench_fails(tmp_path):
    script = tmp_path / "broken.py"
    script.write_text("import (\n")
    with pytest.raises(SyntaxError):
        imported_modules(script)
