from pathlib import Path

import pytest

from irlpi.errors import InputError
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import prepare_cell, read_subcircuits
from irlpi.kit.paths import ROOT_DEFAULTS, built_corner, kit_from_environment

CASES = Path(__file__).parent / "cases" / "kit"


def test_header_of_the_case_file():
    header = read_header(CASES / "header.lib")
    assert header.time_unit == 1e-12 and header.capacitance_unit == 1e-15
    assert header.current_unit == 1e-3 and header.leakage_power_unit == 1e-12
    assert header.resistance_unit == 1e3 and header.voltage_unit == 1.0
    assert (header.output_threshold_rise, header.output_threshold_fall) == (55, 45)
    assert (header.slew_lower_fall, header.slew_upper_fall) == (20, 80)
    assert header.slew_derate == 0.5
    assert (header.voltage, header.temperature) == (0.7, 25)
    assert header.slew_index == (5, 10, 20)
    assert header.load_index == (0.72, 1.44)


def test_header_of_the_kit(kit):
    header = read_header(kit.liberty("tt"))
    assert header.voltage == 0.7 and header.temperature == 25
    assert header.slew_index[0] == 5 and header.slew_index[-1] == 320
    assert header.load_index[-1] == 46.08


def test_garbled_header_line_is_named():
    with pytest.raises(InputError, match=r"header_garbled\.lib:8: expected ':' or '\('"):
        read_header(CASES / "header_garbled.lib")


def test_missing_header_attribute_is_named():
    with pytest.raises(InputError, match="no slew_derate_from_library"):
        read_header(CASES / "header_no_derate.lib")


def test_missing_header_file():
    with pytest.raises(InputError, match="not found"):
        read_header(CASES / "absent.lib")


def test_cell_is_prepared_for_the_osdi_model():
    subcircuits = read_subcircuits(CASES / "cells.sp")
    text = prepare_cell(subcircuits, "CASE_INV", CASES / "cells.sp")
    devices = [line for line in text.splitlines() if line.startswith("NM")]
    assert len(devices) == 2
    assert all("W=" not in line and "nfin=3" in line for line in devices)
    assert ".subckt PM_CASE_INV%Y vss 3 1 2" in text
    assert text.index("PM_CASE_INV%Y vss 3") < text.index(".subckt CASE_INV")
    assert "OTHER" not in text


def test_unknown_cell_is_named():
    subcircuits = read_subcircuits(CASES / "cells.sp")
    with pytest.raises(InputError, match="unknown cell 'NOCELL'"):
        prepare_cell(subcircuits, "NOCELL", CASES / "cells.sp")


def test_garbled_netlist_line_is_named():
    with pytest.raises(InputError, match=r"cells_garbled\.sp:4: \.ends without \.subckt"):
        read_subcircuits(CASES / "cells_garbled.sp")


def test_missing_parasitic_subcircuit_is_named():
    subcircuits = read_subcircuits(CASES / "cells_missing_parasitics.sp")
    with pytest.raises(InputError, match="PM_MISSING%Y"):
        prepare_cell(subcircuits, "MISSING", CASES / "cells_missing_parasitics.sp")


def test_kit_cell_keeps_its_parasitics(kit, subcircuits):
    text = prepare_cell(subcircuits, "DFFHQNx1_ASAP7_75t_R", kit.cell_netlist)
    assert text.count("\n.subckt PM_DFFHQNx1_ASAP7_75t_R%") >= 10
    assert sum(line.startswith("NM") for line in text.splitlines()) == 24


def test_unknown_kit_is_refused():
    with pytest.raises(InputError, match="unknown kit 'nokit'"):
        kit_from_environment("nokit", environ={"PDK_ROOT": "/", "FLOW_HOME": "/"})


def test_unset_or_empty_kit_roots_take_their_defaults():
    for environ in ({}, {"PDK_ROOT": "", "FLOW_HOME": ""}):
        kit = kit_from_environment(environ=environ)
        assert (kit.pdk_root, kit.flow_home) == (Path("/opt/pdk"), Path("/opt/orfs/flow"))


@pytest.mark.parametrize("name", ["PDK_ROOT", "FLOW_HOME"])
def test_missing_default_kit_root_is_named(tmp_path, monkeypatch, name):
    monkeypatch.setitem(ROOT_DEFAULTS, name, tmp_path / "absent")
    with pytest.raises(InputError, match=rf"\${name} is not set and its default .*absent is not a folder"):
        kit_from_environment(environ={name: ""})


def test_kit_root_that_is_no_folder_is_named(tmp_path):
    with pytest.raises(InputError, match=r"\$PDK_ROOT names no folder"):
        kit_from_environment(environ={"PDK_ROOT": str(tmp_path / "absent")})


def test_kit_without_asap7_is_refused(tmp_path):
    with pytest.raises(InputError, match="no asap7 kit under"):
        kit_from_environment(environ={"PDK_ROOT": str(tmp_path), "FLOW_HOME": str(tmp_path)})


def test_unknown_corner_is_refused(kit):
    with pytest.raises(InputError, match="unknown corner 'xx'"):
        kit.models("xx")
    with pytest.raises(InputError, match="unknown corner 'xx'"):
        built_corner("xx")


def test_corner_not_built_is_refused():
    assert built_corner("tt") == "tt"
    for corner in ("ss", "ff"):
        with pytest.raises(InputError, match=f"corner '{corner}' is not built yet"):
            built_corner(corner)


def test_prepared_netlist_is_rewritten_only_when_it_changes(kit, subcircuits, tmp_path):
    from irlpi.kit.netlist import write_prepared
    target = write_prepared(tmp_path / "INVx1.sp", subcircuits, "INVx1_ASAP7_75t_R", kit.cell_netlist)
    stamp = target.stat().st_mtime_ns
    write_prepared(target, subcircuits, "INVx1_ASAP7_75t_R", kit.cell_netlist)
    assert target.stat().st_mtime_ns == stamp
    target.write_text("* stale\n")
    write_prepared(target, subcircuits, "INVx1_ASAP7_75t_R", kit.cell_netlist)
    assert target.read_text().startswith("* INVx1_ASAP7_75t_R prepared by irlpi")


def test_resistors_are_scaled_and_nothing_else():
    subcircuits = read_subcircuits(CASES / "cells.sp")
    text = prepare_cell(subcircuits, "CASE_INV", CASES / "cells.sp", resistance_scale=100)
    assert "r1 2 1 150 $w=1e-08 $l=1e-08 $layer=M1" in text.splitlines()
    assert "r2 3 1 150" in text.splitlines()
    assert "c1 1 vss 0.0001f $X=0.1 $Y=0.1" in text.splitlines()
    assert text.replace(" 150", " 1.5") == prepare_cell(subcircuits, "CASE_INV", CASES / "cells.sp")


@pytest.mark.parametrize("value, reason", [("1.5k", "not a plain number"), ("0", "not positive"),
                                           ("-2", "not positive"), ("nan", "not positive"),
                                           ("inf", "not positive"), ("1e400", "not positive")])
def test_resistor_that_cannot_be_scaled_is_named(tmp_path, value, reason):
    path = tmp_path / "cells.sp"
    path.write_text((CASES / "cells.sp").read_text().replace("r2 3 1 1.5", f"r2 3 1 {value}"))
    subcircuits = read_subcircuits(path)
    assert prepare_cell(subcircuits, "CASE_INV", path)
    with pytest.raises(InputError, match=rf"cells\.sp:5: resistor value {value} is {reason}"):
        prepare_cell(subcircuits, "CASE_INV", path, resistance_scale=100)


def test_short_resistor_line_is_named(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text((CASES / "cells.sp").read_text().replace("r2 3 1 1.5", "r2 3 1"))
    with pytest.raises(InputError, match=r"cells\.sp:5: resistor line too short"):
        prepare_cell(read_subcircuits(path), "CASE_INV", path, resistance_scale=100)
