import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

from brwire import corners, kit, wire

ROOT = Path(__file__).resolve().parent.parent
QUICK = "tests/test_table.py::test_first_interval_of_both_axes"
MESSAGE = "the tests need the sky130 kit at $PDK_ROOT, but "


def run_without_kit(pdk_root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", QUICK]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr

    assert done.returncode != 0, output
    assert output.count(MESSAGE) == 1, output
    assert "Traceback" not in output, output
    return output


def test_unset_pdk_root_stops_the_run():
    assert "PDK_ROOT is not set" in run_without_kit(None)


def test_empty_pdk_root_stops_the_run(tmp_path):
    output = run_without_kit(tmp_path)
    assert f"PDK_ROOT {tmp_path.resolve()} lacks " in output
    assert "sky130A/libs.tech/combined/sky130.lib.spice" in output


def test_pdk_root_that_is_not_a_folder_stops_the_run(tmp_path):
    plain = tmp_path / "nokit"
    plain.write_text("")
    assert f"PDK_ROOT {plain} is not a folder" in run_without_kit(plain)


def linked_kit(folder, left_out):
    """A copy of the kit by links to every file the tests need, but left_out, relative to the kit root."""
    real = kit.pdk_root()
    names = [*kit.NETLIST.values(), *kit.LEF.values(), kit.MODEL_LIBRARY,
             *(wire.TECH_LEF.format(rc=rc) for rc in wire.RC_CORNERS),
             *(str(kit.liberty_path(twin, corner).relative_to(real)) for twin in corners.TWINS
               for corner in corners.CORNERS)]
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        if name != left_out:
            (folder / name).symlink_to(real / name)
    return folder


def test_kit_lacking_a_corner_liberty_stops_the_run(tmp_path):
    left_out = "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz"
    output = run_without_kit(linked_kit(tmp_path, left_out))
    assert output.strip().endswith(f"lacks {left_out}")


def test_kit_lacking_a_technology_lef_stops_the_run(tmp_path):
    left_out = wire.TECH_LEF.format(rc="max")
    output = run_without_kit(linked_kit(tmp_path, left_out))
    assert output.strip().endswith(f"lacks {left_out}")

# package layout

def package_imports(path):
    """(module, relative) for each import of a brwire module in the file at path."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found += [(alias.name, False) for alias in node.names if alias.name.split(".")[0] == "brwire"]
        elif isinstance(node, ast.ImportFrom) and node.level:
            if node.module:
                found.append((f"brwire.{node.module}", True))
            else:
                found += [(f"brwire.{alias.name}", True) for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module.split(".")[0] == "brwire":
            found.append((node.module, False))
    return found


def test_the_package_imports_itself_by_relative_imports_only():
    absolute = [f"{path.name}: {module}" for path in sorted((ROOT / "brwire").glob("*.py"))
                for module, relative in package_imports(path) if not relative]
    assert absolute == []


@pytest.mark.parametrize("name, apart", [("index.py", "brwire.report"), ("stage.py", "brwire.characterize")])
def test_modules_keep_apart(name, apart):
    assert apart not in [module for module, _ in package_imports(ROOT / "brwire" / name)]
