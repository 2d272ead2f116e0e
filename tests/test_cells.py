# ==============================================================================
# test_cells.py   MOS devices drawable by the kit's PCells
# ==============================================================================

import json
import os
import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.spice"))
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class KitError(Exception):
    pass


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit minimums
# ------------------------------------------------------------------------------

def kit_minimums(pdk_root, kit):
    """Least W and L in um of each MOS model, and the PCells' tolerance."""
    python = pathlib.Path(pdk_root) / kit / "libs.tech" / "klayout" / "python"
    libraries = sorted(python.glob("*_pycell_lib"))
    if len(libraries) != 1:
        raise KitError(f"{python}: expected one PCell library, found {len(libraries)}")
    library = libraries[0]
    tech_file = library / (library.name.removesuffix("_pycell_lib") + "_tech.json")
    try:
        params = json.loads(tech_file.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{tech_file}: {error}") from error

    # Each MOS PCell names its model and the tech keys of its own minimums.
    minimums = {}
    for code in sorted((library / "ihp").glob("*_code.py")):
        text = code.read_text()
        model = re.search(r"^\s*model\s*=\s*'(\w+)'", text, re.MULTILINE)
        if not model or model.group(1) not in MOS:
            continue
        keys = {}
        for name in ("minW", "minL"):
            key = re.search(rf"^\s*{name}\s*=\s*techparams\['(\w+)'\]", text, re.MULTILINE)
            if not key or key.group(1) not in params:
                raise KitError(f"{code}: no {name} in the tech parameters")
            keys[name] = key.group(1)
        minimums[model.group(1)] = {
            "w": spice_number(params[keys["minW"]]) * 1e6,
            "l": spice_number(params[keys["minL"]]) * 1e6,
        }

    missing = [model for model in MOS if model not in minimums]
    if missing:
        raise KitError(f"{library}: no PCell for {', '.join(missing)}")
    return minimums, float(params["epsilon1"])


# ------------------------------------------------------------------------------
# Netlist devices
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path):
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";", 1)[0].split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation without a line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def mos_devices(path):
    """Name, model, finger width and length in um of every MOS instance."""
    devices = []
    for line in logical_lines(path):
        if line[0].lower() not in "xm":
            continue
        tokens = line.replace(" = ", "=").split()
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1]
        if model not in MOS:
            continue
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        name = tokens[0]
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}: {name} has no {key}")
        fingers = spice_number(params.get("ng", "1"))
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"{path}: {name} has ng = {params['ng']}")
        devices.append({
            "name": name,
            "model": model,
            "w": spice_number(params["w"]) / fingers * 1e6,
            "l": spice_number(params["l"]) * 1e6,
        })
    return devices


def undersized(devices, minimums, epsilon):
    faults = []
    for device in devices:
        least = minimums[device["model"]]
        for key, label in (("w", "finger width"), ("l", "length")):
            if device[key] < least[key] - epsilon:
                faults.append(f"{device['name']} ({device['model']}): {label} {device[key]:.3f} um "
                              f"under {least[key]:.3f} um")
    return faults


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    name = tomllib.loads((ROOT / "signoff" / "readout.limits.toml").read_text())["kit"]
    return kit_minimums(pdk_root, name)


def test_kit_reports_its_minimums(kit):
    minimums, epsilon = kit
    assert minimums["sg13_lv_nmos"] == pytest.approx({"w": 0.15, "l": 0.13})
    assert minimums["sg13_hv_pmos"]["w"] == pytest.approx(0.30)
    assert minimums["sg13_hv_nmos"]["w"] == pytest.approx(0.30)
    assert 0 < epsilon < 0.005


def test_missing_kit_path_fails(tmp_path):
    with pytest.raises(KitError):
        kit_minimums(tmp_path / "pdk", "ihp-sg13g2")


def test_wrong_kit_name_fails():
    with pytest.raises(KitError):
        kit_minimums(os.environ.get("PDK_ROOT", "/"), "nokit")


def test_undersized_devices_are_caught(kit):
    faults = undersized(mos_devices(CASES / "cells_undersized.spice"), *kit)
    names = [fault.split()[0] for fault in faults]
    assert names == ["xmnarrow", "xmshort", "xmreset", "xmhvshort"]
    assert "finger width 0.100 um" in faults[0]
    assert "length 0.120 um" in faults[1]


def test_devices_at_the_minimum_pass(kit):
    devices = mos_devices(CASES / "cells_at_minimum.spice")
    assert sorted(device["model"] for device in devices) == sorted(MOS)
    assert undersized(devices, *kit) == []


def test_finger_width_is_width_over_fingers():
    devices = {device["name"]: device for device in mos_devices(CASES / "cells_at_minimum.spice")}
    assert devices["xmhp"]["w"] == pytest.approx(0.3)
    assert devices["xmp"]["w"] == pytest.approx(0.15)
    assert devices["xmhn"]["l"] == pytest.approx(0.45)


@pytest.mark.parametrize("case", ["cells_no_length.spice", "cells_expression.spice"])
def test_garbled_device_fails(case):
    with pytest.raises(NetlistError):
        mos_devices(CASES / case)


def test_cells_are_found():
    assert CELLS, "no netlists under cells/"


@pytest.mark.parametrize("netlist", CELLS, ids=[path.stem for path in CELLS])
def test_cell_devices_are_drawable(netlist, kit):
    faults = undersized(mos_devices(netlist), *kit)
    assert not faults, "\n".join(faults)
