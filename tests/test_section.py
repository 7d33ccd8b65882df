import dataclasses
import json
import math

import numpy as np
import pytest
from scipy.special import ellipk

import irlpi.kit.section as section_module
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import RCX_PER_UM, context_table, read_rcx, table_capacitance
from irlpi.kit.section import (MESH, VACUUM_PERMITTIVITY_FF_PER_UM, Box, Mesh, Section, clustered_axis,
                               conductor_charges, end_clustered_axis, fitted_section, growing_axis, section_grid,
                               solve, wide_capacitance, wide_report)
from irlpi.spice.cache import CacheError

MINIMUM_WIDTH = 0.032
FIT_SPACINGS = (0.024, 0.048, 0.06, 0.072, 0.084, 0.096, 0.108, 0.12)
FOLDED_SPACINGS = (0.144, 0.192, 0.24, 0.288)
KIT_MESH = dataclasses.replace(MESH, scale_um=MINIMUM_WIDTH)
# coarse enough for a fit in a fraction of a second; rules made on it are exact for it
COARSE = Mesh(cells_up=8, cells_across=6, margin_cells=8, far_cells=16, scale_um=MINIMUM_WIDTH)
# near the M7 fit in M6/M8 and in M6/none
CLOSED = Section(0.0735, 0.0632, 0.0632, 3.66)
OPEN = Section(0.047, 0.084, None, 4.85)


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip() == text:
            return number
    raise AssertionError(f"{text} not in {path}")


def assert_names(error, path, line):
    assert error.path == str(path)
    assert error.line == line
    assert str(error).startswith(f"{path}:{line}: " if line is not None else f"{path}: ")


def table_header(below, above):
    parts = ["Metal 7"]
    parts += [f"OVER {below}"] if below is not None else []
    parts += [f"UNDER {above}"] if above is not None else []
    return " ".join(parts)


def rules_text(tables, width=MINIMUM_WIDTH):
    """A rules file with one DensityModel; each table is (below, above, rows or raw row lines)."""
    lines = ["Extraction Rules for OpenRCX", "", "LayerCount 9", "DensityRate 1  0", "", "DensityModel 0", ""]
    for below, above, rows in tables:
        lines.append(table_header(below, above))
        lines.append(f"DIST count {len(rows)} width {width}")
        for row in rows:
            if isinstance(row, str):
                lines.append(row)
            else:
                spacing, ground, coupling = row
                lines.append(f"{spacing:.6g} {coupling / RCX_PER_UM:.12g} {ground / 2 / RCX_PER_UM:.12g} 0.00625473")
        lines += ["END DIST", ""]
    lines.append("END DensityModel 0")
    return "\n".join(lines) + "\n"


def solved_rows(truth, spacings=FIT_SPACINGS, mesh=COARSE):
    return [(spacing, *solve(truth, MINIMUM_WIDTH, spacing, mesh)) for spacing in spacings]


def write_rules(folder, tables, name="rcx.rules"):
    path = folder / name
    path.write_text(rules_text(tables))
    return path


@pytest.fixture(autouse=True)
def fresh_fits(monkeypatch):
    # fits made by earlier tests would otherwise answer from this process's memory, not the cache folder
    monkeypatch.setattr(section_module, "_FITS", {})


@pytest.fixture(scope="module")
def kit_rules(kit):
    return read_rcx(kit.rcx_rules)


@pytest.fixture(scope="module")
def kit_fit(kit_rules, tmp_path_factory):
    return fitted_section(kit_rules, 7, "M6/M8", MINIMUM_WIDTH, tmp_path_factory.mktemp("fit"))


# field solve

def test_parallel_plate_per_unit_width():
    # widening both wires adds exactly plate capacitance once their edges are apart
    section = Section(0.05, 0.02, 0.03, 2.0)
    narrow = sum(solve(section, 1.0, 0.05) * np.array([1.0, 2.0]))
    wide = sum(solve(section, 2.0, 0.05) * np.array([1.0, 2.0]))
    plate = VACUUM_PERMITTIVITY_FF_PER_UM * 2.0 * (1 / 0.02 + 1 / 0.03)
    assert (wide - narrow) / 1.0 == pytest.approx(plate, rel=1e-3, abs=0)


def cohn_stripline(width, separation):
    """Zero-thickness strip centred between two ground planes, per unit permittivity.

    Cohn, Characteristic Impedance of the Shielded-Strip Transmission Line (1954):
    C = 4 K(k') / K(k) with k = sech(pi w / 2 b).
    """
    argument = math.pi * width / (2 * separation)
    return 4 * ellipk(math.tanh(argument) ** 2) / ellipk(1 / math.cosh(argument) ** 2)


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_strip_in_box_against_conformal_value(width):
    # side walls 4 b beyond the edge move the open stripline's charge by about exp(-4 pi), 3.5e-6
    separation, cells = 1.0, 24
    half = width / 2
    inner = end_clustered_axis(0.0, half, cells, 2.0)
    outer = growing_axis(half, 4 * separation, 2 * cells, inner[-1] - inner[-2])
    x_nodes = np.concatenate([inner, outer[1:]])
    y_nodes = np.concatenate([clustered_axis(0.0, separation / 2, cells, 2.0),
                              clustered_axis(separation / 2, separation / 2, cells, 2.0)[1:]])
    strip = Box(0.0, half, separation / 2, separation / 2, 1.0)
    (charge,) = conductor_charges(x_nodes, y_nodes, [strip], ("right", "bottom", "top"))
    exact = cohn_stripline(width, separation)
    assert 2 * charge == pytest.approx(exact, rel=0.01, abs=0)
    # linear elements bound the capacitance from above
    assert 2 * charge > exact


@pytest.mark.parametrize("section, width, spacing", [
    (CLOSED, 0.032, 0.024), (CLOSED, 0.032, 0.12), (CLOSED, 0.16, 0.072), (OPEN, 0.032, 0.072)])
def test_halving_the_step(section, width, spacing):
    coarse = solve(section, width, spacing, KIT_MESH)
    fine = solve(section, width, spacing, KIT_MESH.refined())
    assert coarse == pytest.approx(fine, rel=0.005, abs=0)


@pytest.mark.parametrize("width, spacing", [(0.032, 0.024), (0.032, 0.288), (0.16, 0.072)])
def test_far_boundary_of_an_open_side(width, spacing):
    # a grounded far boundary bounds the total from above and a flux-free one from below
    grounded = solve(OPEN, width, spacing, KIT_MESH)
    insulated = solve(OPEN, width, spacing, dataclasses.replace(KIT_MESH, far_boundary="flux"))
    totals = [ground + 2 * coupling for ground, coupling in (grounded, insulated)]
    assert totals[0] > totals[1]
    assert grounded == pytest.approx(insulated, rel=1e-3, abs=0)


@pytest.mark.parametrize("width, spacing", [(0.032, 0.024), (0.032, 0.288)])
def test_lateral_margin_between_planes(width, spacing):
    near = solve(CLOSED, width, spacing, KIT_MESH)
    far = solve(CLOSED, width, spacing, dataclasses.replace(KIT_MESH, lateral_margin=8.0))
    assert near == pytest.approx(far, rel=1e-4, abs=0)


@pytest.mark.parametrize("spacing, cells", [(0.016, 12), (0.072, 27)])
def test_gap_cells_from_the_scale(spacing, cells):
    x_nodes, _, _, _ = section_grid(CLOSED, MINIMUM_WIDTH, spacing, KIT_MESH)
    half = MINIMUM_WIDTH / 2
    inside = (x_nodes >= half - 1e-12) & (x_nodes <= half + spacing + 1e-12)
    assert np.count_nonzero(inside) - 1 == cells


def test_permittivity_scales_both_figures():
    ground, coupling = solve(CLOSED, MINIMUM_WIDTH, 0.072, COARSE)
    doubled = solve(dataclasses.replace(CLOSED, permittivity=2 * CLOSED.permittivity), MINIMUM_WIDTH, 0.072, COARSE)
    assert doubled == pytest.approx((2 * ground, 2 * coupling), rel=1e-12, abs=0)


# fit

@pytest.mark.parametrize("truth, below, above", [
    (Section(0.06, 0.05, 0.08, 3.5), 6, 8),
    (Section(0.06, 0.05, None, 3.5), 6, None),
    (Section(0.06, None, 0.08, 3.5), None, 8)])
def test_fit_recovers_its_own_section(tmp_path, truth, below, above):
    path = write_rules(tmp_path, [(below, above, solved_rows(truth))])
    context = f"{'none' if below is None else f'M{below}'}/{'none' if above is None else f'M{above}'}"
    fit = fitted_section(path, 7, context, MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE)
    assert fit.section.thickness_um == pytest.approx(truth.thickness_um, rel=0.01, abs=0)
    assert fit.section.permittivity == pytest.approx(truth.permittivity, rel=0.01, abs=0)
    # the section turned upside down is the same section, so only the pair of heights is settled
    heights = [height for height in (fit.section.below_um, fit.section.above_um) if height is not None]
    wanted = [height for height in (truth.below_um, truth.above_um) if height is not None]
    assert sorted(heights) == pytest.approx(sorted(wanted), rel=0.01, abs=0)
    assert (fit.section.below_um is None, fit.section.above_um is None) == (below is None, above is None)
    for residual in fit.residuals:
        assert abs(residual.ground_error) < 1e-4 and abs(residual.coupling_error) < 1e-4


def test_kit_fit_rows_and_residuals(kit, kit_fit):
    path = kit.rcx_rules
    table_line = line_of(path, "Metal 7 OVER 6 UNDER 8")
    assert kit_fit.table_line == table_line
    assert [row.spacing_um for row in kit_fit.residuals] == list(FIT_SPACINGS)
    assert kit_fit.lines == tuple(range(table_line + 2, table_line + 2 + len(FIT_SPACINGS)))
    assert kit_fit.folded_spacings_um == FOLDED_SPACINGS
    assert kit_fit.mesh == KIT_MESH
    assert kit_fit.residuals[3].ground_rules == pytest.approx(2 * 5.3854e-5 * RCX_PER_UM, rel=1e-9, abs=0)
    assert kit_fit.residuals[3].coupling_rules == pytest.approx(3.70967e-5 * RCX_PER_UM, rel=1e-9, abs=0)

    # measured: coupling within 3 percent, ground 4 to 14 percent low from 48 nm and 30 to 50 percent high at 24 nm
    for residual in kit_fit.residuals:
        assert abs(residual.coupling_error) < 0.03
    assert 0.30 < kit_fit.residuals[0].ground_error < 0.50
    for residual in kit_fit.residuals[1:]:
        assert -0.14 < residual.ground_error < -0.04

    section = kit_fit.section
    assert 0.06 < section.thickness_um < 0.09
    assert 0.05 < section.below_um < 0.08 and 0.05 < section.above_um < 0.08
    assert 3.0 < section.permittivity < 4.5


def test_kit_wide_wire(kit_rules, kit_fit):
    ground, coupling = wide_capacitance(kit_fit, kit_rules, 7, "M6/M8", MINIMUM_WIDTH, 0.16, 0.072)
    assert ground == pytest.approx(0.259, rel=0.05, abs=0)
    assert coupling == pytest.approx(3.70967e-5 * RCX_PER_UM, rel=0.05, abs=0)

    report = wide_report(kit_fit, kit_rules, 7, "M6/M8", MINIMUM_WIDTH, 0.16, 0.072)
    assert [row.height_factor for row in report] == [0.5, 1.0, 2.0]
    assert (report[1].ground_anchored, report[1].coupling_anchored) == pytest.approx((ground, coupling),
                                                                                     rel=1e-12, abs=0)
    # plate capacitance grows as the heights shrink, and the neighbours take a larger share as they grow
    assert report[0].ground_anchored > report[1].ground_anchored > report[2].ground_anchored
    assert report[0].ground_absolute > report[1].ground_absolute > report[2].ground_absolute
    assert report[0].coupling_absolute < report[1].coupling_absolute < report[2].coupling_absolute
    assert (report[1].ground_absolute, report[1].coupling_absolute) == pytest.approx(
        solve(kit_fit.section, 0.16, 0.072, kit_fit.mesh), rel=1e-12, abs=0)


@pytest.mark.parametrize("spacing", [0.078, 0.116, 0.2])
def test_minimum_width_keeps_the_rules(kit_rules, kit_fit, spacing):
    # off the rows, and in the last coupling interval and the folded rows
    table = context_table(kit_rules, 7, "M6/M8")
    wanted = table_capacitance(kit_rules.path, table, spacing)
    figures = wide_capacitance(kit_fit, kit_rules, 7, "M6/M8", MINIMUM_WIDTH, MINIMUM_WIDTH, spacing)
    assert figures == pytest.approx(wanted, rel=1e-12, abs=0)


def test_wide_capacitance_refuses_another_fit(kit, kit_rules, kit_fit, tmp_path):
    with pytest.raises(IrlpiError, match="M6/M9"):
        wide_capacitance(kit_fit, kit_rules, 7, "M6/M9", MINIMUM_WIDTH, 0.16, 0.072)
    copy = tmp_path / "rcx_patterns.rules"
    copy.write_text(kit.rcx_rules.read_text() + "\n")
    with pytest.raises(InputError) as caught:
        wide_capacitance(kit_fit, copy, 7, "M6/M8", MINIMUM_WIDTH, 0.16, 0.072)
    assert_names(caught.value, copy, None)


# cache

def test_cache_returns_the_fit_without_solving(tmp_path, monkeypatch):
    path = write_rules(tmp_path, [(6, 8, solved_rows(CLOSED))])
    first = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE)
    files = list((tmp_path / "cache").glob("*.json"))
    assert len(files) == 1

    def refuse(*arguments, **options):
        raise AssertionError("solved again")

    monkeypatch.setattr(section_module, "_fit", refuse)
    monkeypatch.setattr(section_module, "solve", refuse)
    assert fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE) == first
    assert fitted_section(read_rcx(path), 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE) == first


def test_cache_keys_rules_bytes_and_context(tmp_path):
    rows = solved_rows(CLOSED)
    path = write_rules(tmp_path, [(6, 8, rows), (6, 9, rows)])
    cache = tmp_path / "cache"
    first = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, cache, mesh=COARSE)
    fitted_section(path, 7, "M6/M9", MINIMUM_WIDTH, cache, mesh=COARSE)
    assert len(list(cache.glob("*.json"))) == 2
    path.write_text(path.read_text() + "\n")
    refit = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, cache, mesh=COARSE)
    assert len(list(cache.glob("*.json"))) == 3
    assert refit.rules_sha256 != first.rules_sha256


def damage_truncated(text):
    return text[: len(text) // 2]


def damage_value(text):
    record = json.loads(text)
    record["fit"]["section"]["thickness_um"] *= 1.5
    return json.dumps(record)


def damage_key(text):
    record = json.loads(text)
    record["key"] = "0" * 64
    record.pop("digest")
    record["digest"] = section_module._content_digest(record)
    return json.dumps(record)


def damage_field(text):
    record = json.loads(text)
    del record["fit"]["mesh"]
    record.pop("digest")
    record["digest"] = section_module._content_digest(record)
    return json.dumps(record)


@pytest.mark.parametrize("damage, problem", [
    (damage_truncated, "cannot be read"), (damage_value, "own digest"), (damage_key, "another rules file"),
    (damage_field, "cannot be read")])
def test_damaged_cache_refused(tmp_path, monkeypatch, damage, problem):
    path = write_rules(tmp_path, [(6, 8, solved_rows(CLOSED))])
    fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE)
    (entry,) = (tmp_path / "cache").glob("*.json")
    entry.write_text(damage(entry.read_text()))
    # a later process has only the file
    monkeypatch.setattr(section_module, "_FITS", {})
    with pytest.raises(CacheError, match=problem) as caught:
        fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "cache", mesh=COARSE)
    assert_names(caught.value, entry, None)


# refusals

def test_context_without_rows(kit, kit_rules, tmp_path):
    with pytest.raises(InputError, match="has no rows") as caught:
        fitted_section(kit_rules, 7, "M5/M10", MINIMUM_WIDTH, tmp_path)
    assert_names(caught.value, kit.rcx_rules, line_of(kit.rcx_rules, "Metal 7 OVER 5 UNDER 10"))


@pytest.mark.parametrize("below, above, count, fits", [
    (6, 8, 4, True), (6, 8, 3, False), (6, None, 3, True), (6, None, 2, False)])
def test_coupling_rows_against_parameters(tmp_path, below, above, count, fits):
    truth = Section(0.06, 0.05, 0.08 if above else None, 3.5)
    rows = solved_rows(truth, FIT_SPACINGS[:count]) + [(0.144, 0.15, 0.0)]
    path = write_rules(tmp_path, [(below, above, rows)])
    context = f"M{below}/{'none' if above is None else f'M{above}'}"
    if fits:
        fit = fitted_section(path, 7, context, MINIMUM_WIDTH, tmp_path, mesh=COARSE)
        assert len(fit.residuals) == count and fit.folded_spacings_um == (0.144,)
        assert fit.section.permittivity == pytest.approx(3.5, rel=0.01, abs=0)
        return
    with pytest.raises(InputError, match=f"{count} rows with coupling") as caught:
        fitted_section(path, 7, context, MINIMUM_WIDTH, tmp_path, mesh=COARSE)
    assert_names(caught.value, path, line_of(path, table_header(below, above)))


@pytest.mark.parametrize("row, message", [
    ("0.072 3.7e-05 5.3e-0x5 0.00625473", "not a number|DIST value"),
    ("0.072 nan 5.3e-05 0.00625473", "not finite"),
    ("0.072 -3.7e-05 5.3e-05 0.00625473", "at least zero"),
    ("0.072 3.7e-05 0 0.00625473", "positive spacing and ground"),
    ("0.13 2e-05 6e-05 0.00625473", "coupling after the zero coupling")])
def test_garbled_row(tmp_path, row, message):
    rows = solved_rows(CLOSED, FIT_SPACINGS[:3])
    if row.startswith("0.13"):
        rows.append("0.12 0 6e-05 0.00625473")
    rows.append(row)
    path = write_rules(tmp_path, [(6, 8, rows)])
    with pytest.raises(InputError, match=message) as caught:
        fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path, mesh=COARSE)
    assert_names(caught.value, path, line_of(path, row))


def test_width_other_than_the_tables(tmp_path):
    path = write_rules(tmp_path, [(6, 8, solved_rows(CLOSED))])
    with pytest.raises(InputError, match="not the minimum width 0.036") as caught:
        fitted_section(path, 7, "M6/M8", 0.036, tmp_path, mesh=COARSE)
    assert_names(caught.value, path, line_of(path, "Metal 7 OVER 6 UNDER 8"))


def test_fit_out_of_evaluations(tmp_path):
    path = write_rules(tmp_path, [(6, 8, solved_rows(Section(0.06, 0.05, 0.08, 3.5)))])
    fit = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "free", mesh=COARSE)
    enough = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "enough", mesh=COARSE,
                            max_evaluations=fit.evaluations)
    assert enough.section == fit.section
    with pytest.raises(InputError, match="did not converge") as caught:
        fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path / "short", mesh=COARSE,
                       max_evaluations=fit.evaluations - 1)
    assert_names(caught.value, path, line_of(path, "Metal 7 OVER 6 UNDER 8"))


@pytest.mark.parametrize("permittivity, fits", [(1.1, True), (0.9, False)])
def test_permittivity_bound(tmp_path, permittivity, fits):
    path = write_rules(tmp_path, [(6, 8, solved_rows(Section(0.06, 0.05, 0.08, permittivity)))])
    if fits:
        fit = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path, mesh=COARSE)
        assert fit.section.permittivity == pytest.approx(permittivity, rel=0.01, abs=0)
        return
    with pytest.raises(InputError, match="bound of permittivity") as caught:
        fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, tmp_path, mesh=COARSE)
    assert_names(caught.value, path, line_of(path, "Metal 7 OVER 6 UNDER 8"))


@pytest.mark.parametrize("value", [0.0, -0.05, math.inf, math.nan])
def test_section_refuses_bad_lengths(value):
    with pytest.raises(ValueError):
        Section(value, 0.05, 0.05, 3.9)
    with pytest.raises(ValueError):
        Section(0.05, value, 0.05, 3.9)
    with pytest.raises(ValueError):
        solve(CLOSED, value, 0.05)


def test_a_fit_is_made_once_in_a_process(tmp_path, monkeypatch):
    path = write_rules(tmp_path, [(6, 8, solved_rows(CLOSED))])
    first = fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, None, mesh=COARSE)
    monkeypatch.setattr(section_module, "_fit", lambda *arguments: pytest.fail("fitted a second time"))
    assert fitted_section(path, 7, "M6/M8", MINIMUM_WIDTH, None, mesh=COARSE) is first
    assert not list(tmp_path.glob("**/*.json"))


def test_a_damaged_cache_is_refused_for_a_minimum_width_bus(kit, tmp_path, monkeypatch):
    # a minimum-width bus needs no section, but a damaged cache must not pass as a context that fits none
    from irlpi.bus.geometry import build_bus
    build_bus(kit, cache_folder=tmp_path)
    section_module.save_fits(tmp_path)
    (entry,) = tmp_path.glob("section_M7_M6_M8_*.json")
    entry.write_text(damage_value(entry.read_text()))
    monkeypatch.setattr(section_module, "_FITS", {})
    with pytest.raises(CacheError, match="own digest"):
        build_bus(kit, cache_folder=tmp_path)


def test_a_bus_reads_the_cache_and_writes_none(kit, tmp_path):
    # a bus is built before the work folder is taken, so only save_fits writes there
    from irlpi.bus.geometry import build_bus
    build_bus(kit, cache_folder=tmp_path)
    assert not list(tmp_path.iterdir())
    section_module.save_fits(tmp_path)
    assert len(list(tmp_path.glob("section_M7_M6_M8_*.json"))) == 1
