import math
import sys
from pathlib import Path

import numpy as np

from irlpi.bus.geometry import build_bus
from irlpi.bus.ladder import ladder_totals
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import (DEFAULT_CONTEXT, RCX_PER_UM, context_table, contexts_with_rows, parse_context,
                              rcx_table, read_rcx)
from irlpi.kit.paths import kit_from_environment
from irlpi.kit.section import HEIGHT_FACTORS, fitted_section, wide_report

COMMAND = "python tools/wire_report.py reports/wire_capacitance.md"
LAYER = "M7"
LAYER_NUMBER = 7
WIDE_UM = 0.16
LENGTH_UM = 300
# build_bus and wide_report solve the same section, so their figures agree to rounding
AGREEMENT = 1e-9


def percent(value):
    return f"{100 * value:+.1f}"


def error_range(values):
    """Lowest and highest of the errors, as a percent range."""
    values = list(values)
    if not values:
        raise IrlpiError("no residuals to range over")
    return f"{percent(min(values))} to {percent(max(values))}"


def worst_row(residuals, error):
    """The residual row whose error, taken by the given function, is largest in size."""
    residuals = list(residuals)
    if not residuals:
        raise IrlpiError("no residuals to pick from")
    return max(residuals, key=lambda row: abs(error(row)))


def row_line(table, spacing_um):
    for index, spacing in enumerate(table.dist):
        if math.isclose(spacing, spacing_um, rel_tol=0, abs_tol=1e-9):
            return table.first_row + index
    raise IrlpiError(f"{table.label} has no row at {spacing_um:g} um")


def line_list(lines):
    lines = list(lines)
    if len(lines) > 2 and lines == list(range(lines[0], lines[-1] + 1)):
        return f"{lines[0]} to {lines[-1]}"
    return ", ".join(str(line) for line in lines)


def height(value):
    return "open" if value is None else f"{value:.4f}"


def total(ground, coupling):
    return ground + 2 * coupling


# fits

def context_fits(rules, minimum_width_um):
    """Contexts with M7 rows, default first, with a fit for each or the reason it has none."""
    names = contexts_with_rows(rules, LAYER_NUMBER)
    if DEFAULT_CONTEXT not in names:
        raise IrlpiError(f"the rules have no {LAYER} rows in {DEFAULT_CONTEXT}")
    names = [DEFAULT_CONTEXT] + [name for name in names if name != DEFAULT_CONTEXT]
    fits, refusals = {}, {}
    for name in names:
        table = context_table(rules, LAYER_NUMBER, name)
        try:
            fits[name] = fitted_section(rules, LAYER_NUMBER, name, minimum_width_um, None)
        except InputError as error:
            # only a fit that fails on the table as a whole is reported; anything else stops the report
            if error.line is None or error.line != table.line:
                raise
            refusals[name] = error.reason
    if DEFAULT_CONTEXT in refusals:
        raise IrlpiError(f"the {DEFAULT_CONTEXT} fit failed: {refusals[DEFAULT_CONTEXT]}")
    return names, fits, refusals


# sections

def default_wire_lines(kit, names, setrc_ff_per_um):
    lines = ["| context | ground (fF/um) | coupling per neighbour (fF/um) | ground + both couplings (fF/um) |",
             "|---|---|---|---|"]
    for name in names:
        label = f"{name} (default)" if name == DEFAULT_CONTEXT else name
        bus = build_bus(kit, context=name)
        lines.append(f"| {label} | {bus.ground_ff_per_um:.4f} | {bus.coupling_ff_per_um:.4f} | "
                     f"{total(bus.ground_ff_per_um, bus.coupling_ff_per_um):.4f} |")
    lines.append(f"| setRC.tcl, every context | | | {setrc_ff_per_um:.4f} |")
    return lines


def interpolation_text(rules, bus):
    table = context_table(rules, LAYER_NUMBER, DEFAULT_CONTEXT)
    upper = int(np.searchsorted(table.dist, bus.spacing_um))
    lower = upper - 1
    if lower < 0 or upper >= len(table.dist):
        raise IrlpiError(f"{bus.spacing_um:g} um does not lie between two rows of {table.label}")
    rows = [(table.dist[index], table.coupling[index] * RCX_PER_UM, table.first_row + index)
            for index in (lower, upper)]
    (first, first_value, _), (second, second_value, _) = rows
    line = first_value + (second_value - first_value) * (bus.spacing_um - first) / (second - first)
    if not math.isclose(line, bus.coupling_ff_per_um, rel_tol=AGREEMENT, abs_tol=0):
        raise IrlpiError(f"build_bus gives {bus.coupling_ff_per_um:.6g} fF/um of coupling at {bus.spacing_um:g} um, "
                         f"off the straight line between the rows ({line:.6g})")
    return ("Between rows irlpi interpolates linearly in spacing, as the platform's own extraction does. In the "
            "OpenRCX source, extDistRC::interpolate and extDistRCTable::mapInterpolate build a table at a fixed "
            "distance unit by straight lines between rows, and a spacing is looked up there. The coupling of "
            f"the default wire at {bus.spacing_um:g} um, {bus.coupling_ff_per_um:.4f} fF/um, is therefore the "
            f"straight line between the rows at {first:g} um ({first_value:.4f} fF/um, line {rows[0][2]}) and "
            f"{second:g} um ({second_value:.4f} fF/um, line {rows[1][2]}) of {table.label}.")


def narrow_wire_lines(kit):
    bus = build_bus(kit, width_um=0.032, keep_pitch_of_um=WIDE_UM)
    table = rcx_table(read_rcx(kit.rcx_rules), LAYER_NUMBER, *parse_context(bus.context))
    file_coupling = float(np.interp(bus.spacing_um, table.dist, table.coupling)) * RCX_PER_UM
    file_ground = 2 * float(np.interp(bus.spacing_um, table.dist, table.fringe)) * RCX_PER_UM
    return bus, [
        "| figures | ground (fF/um) | coupling per neighbour (fF/um) | ground + both couplings (fF/um) |",
        "|---|---|---|---|",
        f"| rules file as written | {file_ground:.4f} | {file_coupling:.5f} | "
        f"{total(file_ground, file_coupling):.4f} |",
        f"| irlpi, coupling restored | {bus.ground_ff_per_um:.4f} | {bus.coupling_ff_per_um:.5f} | "
        f"{total(bus.ground_ff_per_um, bus.coupling_ff_per_um):.4f} |",
    ]


def section_lines(rules, fit):
    table = context_table(rules, LAYER_NUMBER, fit.context)
    below, above = parse_context(fit.context)
    section = fit.section
    used = [row.spacing_um for row in fit.residuals]
    folded = [f"{spacing:g}" for spacing in fit.folded_spacings_um]
    folded_lines = [row_line(table, spacing) for spacing in fit.folded_spacings_um]
    return [
        "| quantity | value |",
        "|---|---|",
        f"| metal thickness (um) | {section.thickness_um:.4f} |",
        f"| height to M{below} (um) | {height(section.below_um)} |",
        f"| height to M{above} (um) | {height(section.above_um)} |",
        f"| relative permittivity | {section.permittivity:.3f} |",
        f"| rules table | {table.label}, line {table.line} |",
        f"| rows fitted | {len(used)}, {used[0]:g} to {used[-1]:g} um, lines {line_list(fit.lines)} |",
        f"| rows left out, coupling folded into ground | {', '.join(folded) or 'none'} um, "
        f"lines {line_list(folded_lines) or 'none'} |",
        f"| solver evaluations | {fit.evaluations} |",
        f"| wall time (s) | {fit.seconds:.1f} |",
    ]


def residual_lines(fit):
    lines = ["| spacing (um) | rules line | ground, rules (fF/um) | ground, solve (fF/um) | ground error (%) | "
             "coupling, rules (fF/um) | coupling, solve (fF/um) | coupling error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for row, line in zip(fit.residuals, fit.lines):
        lines.append(f"| {row.spacing_um:g} | {line} | {row.ground_rules:.4f} | {row.ground_solve:.4f} | "
                     f"{percent(row.ground_error)} | {row.coupling_rules:.4f} | {row.coupling_solve:.4f} | "
                     f"{percent(row.coupling_error)} |")
    return lines


def context_fit_lines(names, fits, refusals):
    lines = ["| context | thickness (um) | below (um) | above (um) | permittivity | ground error (%) | "
             "coupling error (%) | evaluations | wall time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        if name in refusals:
            lines.append(f"| {name} | refused | | | | | | | |")
            continue
        fit = fits[name]
        section = fit.section
        lines.append(f"| {name} | {section.thickness_um:.4f} | {height(section.below_um)} | "
                     f"{height(section.above_um)} | {section.permittivity:.2f} | "
                     f"{error_range(row.ground_error for row in fit.residuals)} | "
                     f"{error_range(row.coupling_error for row in fit.residuals)} | {fit.evaluations} | "
                     f"{fit.seconds:.1f} |")
    return lines


def context_spread_text(fits, names, kind):
    rows = [(name, row) for name in names for row in fits[name].residuals]
    if not rows:
        return f"No context {kind} was fitted."
    low = min(rows, key=lambda pair: pair[1].ground_error)
    high = max(rows, key=lambda pair: pair[1].ground_error)
    return (f"In the {len(names)} contexts {kind} the ground misses run from {percent(low[1].ground_error)} "
            f"percent ({low[0]}, {low[1].spacing_um:g} um row) to {percent(high[1].ground_error)} percent "
            f"({high[0]}, {high[1].spacing_um:g} um row).")


def refusal_lines(refusals):
    if not refusals:
        return []
    lines = ["The refused contexts, with the reason the fit gives:", "",
             "| context | reason |", "|---|---|"]
    lines += [f"| {name} | {reason} |" for name, reason in refusals.items()]
    return lines + [""]


def wide_wire_lines(kit, rules, fit, minimum):
    bus = build_bus(kit, width_um=WIDE_UM)
    figures = wide_report(fit, rules, LAYER_NUMBER, DEFAULT_CONTEXT, minimum.width_um, WIDE_UM, bus.spacing_um)
    fitted = [row for row in figures if row.height_factor == 1.0]
    if len(fitted) != 1:
        raise IrlpiError("wide_report gave no figures at the fitted heights")
    for name in ("ground", "coupling"):
        built = getattr(bus, f"{name}_ff_per_um")
        reported = getattr(fitted[0], f"{name}_anchored")
        if not math.isclose(built, reported, rel_tol=AGREEMENT, abs_tol=0):
            raise IrlpiError(f"build_bus gives {built:.6g} fF/um of {name} and wide_report {reported:.6g}")

    narrow = build_bus(kit, spacing_um=bus.spacing_um)
    lines = ["| model | heights | ground (fF/um) | coupling per neighbour (fF/um) | ground + both couplings (fF/um) |",
             "|---|---|---|---|---|",
             f"| rules, {minimum.width_um:g} um wire at {bus.spacing_um:g} um | | {narrow.ground_ff_per_um:.4f} | "
             f"{narrow.coupling_ff_per_um:.4f} | {total(narrow.ground_ff_per_um, narrow.coupling_ff_per_um):.4f} |"]
    for kind in ("anchored", "absolute"):
        for row in figures:
            ground, coupling = getattr(row, f"ground_{kind}"), getattr(row, f"coupling_{kind}")
            used = " (irlpi)" if kind == "anchored" and row.height_factor == 1.0 else ""
            lines.append(f"| {kind}{used} | x{row.height_factor:g} | {ground:.4f} | {coupling:.4f} | "
                         f"{total(ground, coupling):.4f} |")
    lines.append(f"| setRC.tcl, every width | | | | {bus.setrc_capacitance_ff_per_um:.4f} |")
    return bus, lines


def totals_lines(kit):
    bus = build_bus(kit, length_um=LENGTH_UM, width_um=WIDE_UM)
    totals = ladder_totals(bus)
    return ["| width (um) | spacing (um) | R (ohm) | ground (fF) | coupling per neighbour (fF) | quiet total (fF) |",
            "|---|---|---|---|---|---|",
            f"| {bus.width_um:g} | {bus.spacing_um:g} | {totals['resistance_ohm']:.1f} | "
            f"{totals['ground_f'] * 1e15:.2f} | {totals['coupling_f'] * 1e15:.2f} | "
            f"{totals['quiet_f'] * 1e15:.2f} |"]


# report

def report_text(kit):
    rules = read_rcx(kit.rcx_rules)
    minimum = build_bus(kit)
    names, fits, refusals = context_fits(rules, minimum.width_um)
    fit = fits[DEFAULT_CONTEXT]
    narrow, narrow_lines = narrow_wire_lines(kit)
    wide, wide_lines = wide_wire_lines(kit, rules, fit, minimum)
    worst_ground = worst_row(fit.residuals, lambda row: row.ground_error)
    worst_coupling = worst_row(fit.residuals, lambda row: row.coupling_error)
    open_sided = [name for name in fits if None in parse_context(name)]
    between = [name for name in fits if name not in open_sided]
    factors = ", ".join(f"x{factor:g}" for factor in HEIGHT_FACTORS)

    text = [
        f"# Wire capacitance of {LAYER}",
        "",
        f"Generated by `{COMMAND}` from the platform's tech LEF, setRC.tcl and rcx_patterns.rules, with field "
        "solves of a cross-section and no circuit simulation. Figures are per micron of one wire of a bus with "
        "a neighbour on each side.",
        "",
        "The rules give ground and coupling of the minimum-width wire at each spacing. A wider wire takes the "
        "rules' figures at its spacing times the wide-to-minimum ratio of each, which a finite-difference "
        "solve gives on a cross-section fitted to the rules of the context: one metal thickness, the heights "
        "of the dielectric to the planes below and above, and one permittivity.",
        "",
        "## Default wire",
        "",
        f"The minimum width, {minimum.width_um:g} um, at its LEF minimum spacing of {minimum.spacing_um:g} um, "
        f"in every context that has rows for {LAYER}. These are the rules' own figures, which need no fitted "
        "section, so a context whose fit fails (below) still carries a minimum-width bus, without a thickness.",
        "",
        *default_wire_lines(kit, names, minimum.setrc_capacitance_ff_per_um),
        "",
        interpolation_text(rules, minimum),
        "",
        "## Narrow wire at the wide pitch",
        "",
        f"The {narrow.width_um:g} um wire at {narrow.spacing_um:g} um, on the centre pitch of the {WIDE_UM:g} um "
        "wire. The rules put its coupling in the ground column, and irlpi restores it from the trend of the "
        "last non-zero rows and takes the same amount from ground, so the total stays the file's.",
        "",
        *narrow_lines,
        "",
        f"## Cross-section of {LAYER} in {DEFAULT_CONTEXT}",
        "",
        "The fit takes the rows whose coupling the rules keep apart from ground. It matches ground and coupling "
        "of every such row in relative terms by least squares.",
        "",
        *section_lines(rules, fit),
        "",
        "The residuals are the solve against the rules, row by row.",
        "",
        *residual_lines(fit),
        "",
        f"The fit is only as good as these residuals. With one dielectric the ground of the "
        f"{worst_ground.spacing_um:g} um row misses by {percent(worst_ground.ground_error)} percent, and the "
        f"coupling misses by no more than {abs(100 * worst_coupling.coupling_error):.1f} percent.",
        "",
        "## Fits in every context",
        "",
        f"Each context with {LAYER} rows is fitted in the same way, and each error column gives the lowest "
        "and highest residual over the fitted rows. "
        + context_spread_text(fits, open_sided, "with an open side") + " "
        + context_spread_text(fits, between, "between two planes"),
        "",
        *context_fit_lines(names, fits, refusals),
        "",
        *refusal_lines(refusals),
        "## Wide wire",
        "",
        f"The {WIDE_UM:g} um wire at its LEF minimum spacing of {wide.spacing_um:g} um in {DEFAULT_CONTEXT}. "
        "Anchored figures are the rules' minimum-width figures at the same spacing times the solve's "
        "wide-to-minimum ratio, and absolute figures are the solve alone. The heights are taken at "
        f"{factors} the fitted ones, with the thickness and permittivity kept. irlpi uses the anchored figures "
        f"at the fitted heights, with a metal thickness of {wide.thickness_um:.4f} um.",
        "",
        *wide_lines,
        "",
        "The Sakurai and Tamaru single-line ratio that irlpi used before, with the thickness and the height "
        "both twice the minimum width, gave 0.181 fF/um of ground for this wire.",
        "",
        f"## {LENGTH_UM} um of {WIDE_UM:g} um {LAYER}",
        "",
        "The totals of one wire as irlpi builds its ladder. The resistance is the DC value, and the quiet "
        "total is ground and both couplings.",
        "",
        *totals_lines(kit),
        "",
    ]
    return "\n".join(text)


def main(output):
    kit = kit_from_environment()
    text = report_text(kit)
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {COMMAND}")
    try:
        main(sys.argv[1])
    except IrlpiError as error:
        raise SystemExit(f"wire_report: {error}") from None
