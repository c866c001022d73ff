import os
import subprocess
import sys
from pathlib import Path

from brwire import corners, kit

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


def test_kit_lacking_a_corner_liberty_stops_the_run(tmp_path):
    # a copy of the kit by links, whose hdll Liberty folder lacks ff_100C_1v95
    real = kit.pdk_root()
    for name in [*kit.NETLIST.values(), *kit.LEF.values(), kit.MODEL_LIBRARY]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).symlink_to(real / name)
    for twin in corners.TWINS:
        for corner in corners.CORNERS:
            path = kit.liberty_path(twin, corner).relative_to(real)
            (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
            if (twin, corner) != ("hdll", "ff_100C_1v95"):
                (tmp_path / path).symlink_to(real / path)
    output = run_without_kit(tmp_path)
    assert "lacks sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz" in output
