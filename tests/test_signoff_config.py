import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "signoff"


def eased(config):
    """Keys of a sign-off configuration that widen a bound or take a corner out of the kit comparison."""
    found = []
    models = config.get("models", {})
    for key in ("wider", "differs"):
        if key in models:
            found.append(f"models.{key}")
    for corner in config.get("corner", []):
        if "unlike_kit" in corner:
            found.append(f"corner {corner.get('name')} unlike_kit")
    return found


@pytest.mark.parametrize("name", ["brwire_hd", "brwire_hdll"])
def test_configuration_widens_no_bound(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert config["include"] == f"signoff/{name}.limits.toml"
    assert eased(config) == []


def test_wider_bound_is_caught():
    config = tomllib.loads((CASES / "wider.toml").read_text())
    assert eased(config) == ["models.wider", "models.differs", "corner tt_025C_1v80 unlike_kit"]


@pytest.mark.parametrize("name", ["brwire_hd", "brwire_hdll"])
def test_load_and_pi_rows_hold_each_driver_to_the_bound_at_every_corner(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for cell in ("inv_2", "buf_8"):
        for figure in ("load_delay", "load_slew", "pi_delay", "pi_slew"):
            row = rows[f"{figure}_{cell}"]
            assert row["figure"] == f"load_{cell}.{figure}"
            assert row["max"] == 1.0
            assert not {"corners", "stretch", "out_of_reach", "min"} & set(row), row["name"]
