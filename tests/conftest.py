import pytest

from brwire import corners, kit, wire


def missing_kit():
    try:
        root = kit.pdk_root()
    except kit.KitError as error:
        return str(error)

    folders = [folder for folder, _ in kit.LIBERTY.values()]
    files = [*kit.NETLIST.values(), *kit.LEF.values(), kit.MODEL_LIBRARY,
             *(wire.TECH_LEF.format(rc=rc) for rc in wire.RC_CORNERS)]
    absent = [name for name in folders if not (root / name).is_dir()]
    absent += [name for name in files if not (root / name).is_file()]
    # the Liberty of each twin at each study corner
    absent += [str(kit.liberty_path(twin, corner).relative_to(root)) for twin in corners.TWINS for corner in corners.CORNERS
               if not kit.liberty_path(twin, corner).is_file()]
    if absent:
        return f"PDK_ROOT {root} lacks {', '.join(absent)}"
    return None


# checked once before collection, so tests that set or delete PDK_ROOT themselves still run
def pytest_configure(config):
    problem = missing_kit()
    if problem:
        pytest.exit(f"the tests need the sky130 kit at $PDK_ROOT, but {problem}", returncode=pytest.ExitCode.USAGE_ERROR)
