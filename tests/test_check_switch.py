import os
import tomllib
from pathlib import Path

import pytest

from model.check_switch import LIMITS, header
from model.run import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tomllib.loads((ROOT / LIMITS).read_text())["corner"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def test_limits_give_corners():
    assert CORNERS
    assert all({"name", "process", "vdd", "temp"} <= set(c) for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c["name"])
def test_header_includes_the_corners_kit_files(corner):
    lib = Path(pdk_root()) / "sky130A/libs.tech/combined"
    lines = header(corner, pdk_root()).splitlines()
    includes = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
    assert len(includes) == 13
    assert all(f.is_file() for f in includes)
    names = {f.relative_to(lib).as_posix() for f in includes}
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if "res" not in corner else f"res_{res}__cap_{cap}"
    assert {f"continuous/parameters_fet_{process}.spice", f"corners/{process}.spice",
            f"corners/{process}/specialized_cells.spice", f"continuous/parameters_res_{res}.spice",
            f"continuous/parameters_cap_{cap}.spice", f"rescap/{rescap}.spice",
            f"rescap/{rescap}__lin.spice", "continuous/models_fet.spice"} <= names
    assert f".temp {corner['temp']}" in lines
    assert f".param vdd={corner['vdd']}" in lines


def test_header_values_of_two_corners():
    by_name = {c["name"]: c for c in CORNERS}
    tt = header(by_name["tt"], pdk_root())
    ss = header(by_name["ss_hot"], pdk_root())
    assert "rescap/res_typical__cap_typical.spice" in tt and "parameters_fet_tt.spice" in tt
    assert "rescap/res_high__cap_high.spice" in ss and "parameters_fet_ss.spice" in ss
    assert ".temp 100\n" in ss and ".param vdd=1.62\n" in ss
    assert ".temp 27\n" in tt and ".param vdd=1.8\n" in tt


def test_header_refuses_a_process_not_in_the_kit():
    with pytest.raises(SimulationError, match="parameters_fet_nokit.spice is missing"):
        header(dict(CORNERS[0], process="nokit"), pdk_root())


def test_header_refuses_a_missing_pdk_root(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        header(CORNERS[0], tmp_path / "none")
