import dataclasses
import hashlib
import json
import math
import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
import scipy.sparse
import scipy.sparse.linalg
from scipy.optimize import brentq, least_squares

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import (DEFAULT_CONTEXT, LAYER_NAME, RCX_PER_UM, RcxRules, context_table,
                               minimum_width_capacitance, read_rcx, table_capacitance)
from irlpi.kit.lef import TOLERANCE_UM, check_width
from irlpi.spice.cache import CacheError

VACUUM_PERMITTIVITY_FF_PER_UM = 8.8541878128e-3

# changed with the discretisation or the fit, so fits of an older solver are never read
SOLVER_VERSION = "section solve 1"
CACHE_FORMAT = "irlpi section fit 1"

HEIGHT_FACTORS = (0.5, 1.0, 2.0)
FAR_BOUNDARIES = ("ground", "flux")

# fitted lengths stay within these multiples of the minimum width, the permittivity within its own range
LENGTH_BOUNDS = (1.0 / 16.0, 64.0)
PERMITTIVITY_BOUNDS = (1.0, 20.0)
FIT_EVALUATIONS = 200
START_SPREAD = 1.25
# forward-difference step of the stencil weights under a move of one length, in log units
JACOBIAN_STEP = 1e-6
# the fit starts from lengths this many minimum widths long
START_ASPECT = 2.0
# fits made or read in this process, by cache key
_FITS = {}


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, not {value}")


@dataclass(frozen=True)
class Section:
    thickness_um: float
    below_um: float | None
    above_um: float | None
    permittivity: float

    def __post_init__(self):
        _positive("thickness", self.thickness_um)
        _positive("permittivity", self.permittivity)
        for name, height in (("height below", self.below_um), ("height above", self.above_um)):
            if height is not None:
                _positive(name, height)

    def with_heights(self, factor):
        _positive("height factor", factor)
        return dataclasses.replace(
            self,
            below_um=None if self.below_um is None else self.below_um * factor,
            above_um=None if self.above_um is None else self.above_um * factor,
        )


@dataclass(frozen=True)
class Mesh:
    """Finite-difference grid of a cross-section.

    Every interval up the section (below the wire, the wire, above it) has
    `cells_up` cells. Every interval across has `cells_across` cells for each
    `scale_um` of its length, and never fewer. Both cluster towards the conductor
    edges with a tanh stretch. Beyond the outer neighbour the steps grow
    geometrically. With both planes there the field dies out exponentially, and
    `margin_cells` cells reach `lateral_margin` times the plane separation. With an
    open side `far_cells` cells reach `far_distance` times the structure's size,
    across and on the open side, where the far boundary is held at ground or
    carries no flux. Without a scale the wire's width is used.
    """
    cells_up: int = 24
    cells_across: int = 12
    stretch: float = 2.0
    margin_cells: int = 16
    far_cells: int = 48
    lateral_margin: float = 4.0
    far_distance: float = 40.0
    far_boundary: str = "ground"
    scale_um: float | None = None

    def __post_init__(self):
        for name in ("cells_up", "cells_across", "margin_cells", "far_cells"):
            value = getattr(self, name)
            if not (isinstance(value, int) and value >= 2):
                raise ValueError(f"mesh {name} must be an integer of at least 2, not {value}")
        for name in ("stretch", "lateral_margin", "far_distance"):
            _positive(name, getattr(self, name))
        if self.far_boundary not in FAR_BOUNDARIES:
            raise ValueError(f"far boundary must be one of {', '.join(FAR_BOUNDARIES)}, not {self.far_boundary}")
        if self.scale_um is not None:
            _positive("mesh scale", self.scale_um)

    def refined(self, factor=2):
        return dataclasses.replace(self, cells_up=self.cells_up * factor, cells_across=self.cells_across * factor,
                                   margin_cells=self.margin_cells * factor, far_cells=self.far_cells * factor)

    def to_json(self):
        return dataclasses.asdict(self)


MESH = Mesh()


class Box(NamedTuple):
    left: float
    right: float
    bottom: float
    top: float
    volts: float


class Residual(NamedTuple):
    spacing_um: float
    ground_rules: float
    ground_solve: float
    coupling_rules: float
    coupling_solve: float

    @property
    def ground_error(self):
        return self.ground_solve / self.ground_rules - 1.0

    @property
    def coupling_error(self):
        return self.coupling_solve / self.coupling_rules - 1.0


class WideFigures(NamedTuple):
    height_factor: float
    ground_anchored: float
    coupling_anchored: float
    ground_absolute: float
    coupling_absolute: float


@dataclass(frozen=True)
class Fit:
    section: Section
    layer_number: int
    context: str
    minimum_width_um: float
    rules_path: str
    rules_sha256: str
    table_line: int | None
    residuals: tuple
    lines: tuple
    folded_spacings_um: tuple
    mesh: Mesh
    evaluations: int
    seconds: float

    def to_json(self):
        record = dataclasses.asdict(self)
        record["residuals"] = [list(row) for row in self.residuals]
        record["lines"] = list(self.lines)
        record["folded_spacings_um"] = list(self.folded_spacings_um)
        return record

    @classmethod
    def from_json(cls, record):
        fields = {field.name for field in dataclasses.fields(cls)}
        if set(record) != fields:
            raise ValueError(f"fields {sorted(set(record) ^ fields)} do not match")
        section = Section(**record["section"])
        mesh = Mesh(**record["mesh"])
        residuals = tuple(Residual(*(float(value) for value in row)) for row in record["residuals"])
        if any(len(row) != len(Residual._fields) for row in record["residuals"]):
            raise ValueError("residual rows have the wrong length")
        lines = tuple(None if line is None else int(line) for line in record["lines"])
        if len(lines) != len(residuals):
            raise ValueError("lines and residuals differ in number")
        return cls(**{**record, "section": section, "mesh": mesh, "residuals": residuals, "lines": lines,
                      "folded_spacings_um": tuple(float(value) for value in record["folded_spacings_um"])})


# field solve

def conductor_charges(x_nodes, y_nodes, boxes, grounded_sides=()):
    """Charge on every box per unit length and unit permittivity, with each box at its potential.

    The grid is a tensor grid of nodes, every box edge must lie on a grid line and
    the sides not listed as grounded carry no flux. The 5-point stencil is that of
    linear finite elements on the grid's rectangles cut into triangles, so the
    charge of a box is the sum of the stiffness matrix times the potential over its
    nodes (discrete Gauss law).
    """
    field = _Field(x_nodes, y_nodes, boxes, grounded_sides)
    potential = field.potentials([[box.volts for box in boxes]])[:, 0]
    return tuple(float(value) for value in field.charges(potential))


class _Field:
    def __init__(self, x_nodes, y_nodes, boxes, grounded_sides):
        xs = np.asarray(x_nodes, dtype=float)
        ys = np.asarray(y_nodes, dtype=float)
        if xs.ndim != 1 or ys.ndim != 1 or len(xs) < 2 or len(ys) < 2:
            raise ValueError("grid needs at least two nodes on each axis")
        if not (np.all(np.diff(xs) > 0) and np.all(np.diff(ys) > 0)):
            raise ValueError("grid nodes must ascend")
        nx, ny = len(xs), len(ys)
        count = nx * ny
        tolerance = 1e-9 * (xs[-1] - xs[0] + ys[-1] - ys[0])

        # stiffness matrix
        index = np.arange(count).reshape(ny, nx)
        self.first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
        self.second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
        self.conductance = edge_conductances(xs, ys)
        nodes = np.arange(count)
        diagonal = (np.bincount(self.first, self.conductance, count)
                    + np.bincount(self.second, self.conductance, count))
        self.matrix = scipy.sparse.csr_matrix(
            (np.concatenate([-self.conductance, -self.conductance, diagonal]),
             (np.concatenate([self.first, self.second, nodes]), np.concatenate([self.second, self.first, nodes]))),
            shape=(count, count))

        # boxes and grounded sides
        self.fixed = np.zeros(count, dtype=bool)
        x_grid = np.tile(xs, ny)
        y_grid = np.repeat(ys, nx)
        self.members = []
        for box in boxes:
            for value, axis in ((box.left, xs), (box.right, xs), (box.bottom, ys), (box.top, ys)):
                if np.min(np.abs(axis - value)) > tolerance:
                    raise ValueError(f"box edge {value:g} lies on no grid line")
            inside = ((x_grid >= box.left - tolerance) & (x_grid <= box.right + tolerance)
                      & (y_grid >= box.bottom - tolerance) & (y_grid <= box.top + tolerance))
            if np.any(inside & self.fixed):
                raise ValueError("boxes overlap or touch")
            self.members.append(inside)
            self.fixed |= inside
        sides = {"left": index[:, 0], "right": index[:, -1], "bottom": index[0, :], "top": index[-1, :]}
        self.grounded = np.zeros(count, dtype=bool)
        for side in grounded_sides:
            self.grounded[sides[side]] = True

    def potentials(self, excitations):
        """Node potentials, one column for each list of box potentials."""
        count = len(self.fixed)
        columns = np.zeros((count, len(excitations)))
        for column, volts in enumerate(excitations):
            for inside, value in zip(self.members, volts):
                columns[inside, column] = value
            if np.any(self.grounded & self.fixed & (columns[:, column] != 0)):
                raise ValueError("a box at a potential touches a grounded side")
            columns[self.grounded, column] = 0.0
        fixed = self.fixed | self.grounded
        free = ~fixed
        rows = self.matrix[free]
        factor = scipy.sparse.linalg.splu(rows[:, free].tocsc(), permc_spec="MMD_AT_PLUS_A",
                                          options={"SymmetricMode": True})
        columns[free] = factor.solve(np.ascontiguousarray(-(rows[:, fixed] @ columns[fixed])))
        return columns

    def charges(self, potential):
        charge = self.matrix @ potential
        return np.array([charge[inside].sum() for inside in self.members])

    def differences(self, potential):
        return potential[self.second] - potential[self.first]


def edge_conductances(x_nodes, y_nodes):
    """Stencil weights of the grid's horizontal edges, row by row, then of its vertical edges."""
    dx, dy = np.diff(x_nodes), np.diff(y_nodes)
    dual_x = np.zeros(len(x_nodes))
    dual_x[:-1] += dx / 2
    dual_x[1:] += dx / 2
    dual_y = np.zeros(len(y_nodes))
    dual_y[:-1] += dy / 2
    dual_y[1:] += dy / 2
    return np.concatenate([np.outer(dual_y, 1 / dx).ravel(), np.outer(1 / dy, dual_x).ravel()])


def clustered_axis(start, length, cells, stretch):
    """Nodes over an interval, closer together towards both ends."""
    steps = np.linspace(-1.0, 1.0, cells + 1)
    nodes = start + 0.5 * length * (1.0 + np.tanh(stretch * steps) / math.tanh(stretch))
    nodes[0], nodes[-1] = start, start + length
    return nodes


def end_clustered_axis(start, length, cells, stretch):
    """Nodes over an interval, closer together towards its far end only."""
    nodes = start + length * np.tanh(stretch * np.linspace(0.0, 1.0, cells + 1)) / math.tanh(stretch)
    nodes[0], nodes[-1] = start, start + length
    return nodes


def growing_axis(start, length, cells, first_step):
    """Nodes from start over length whose steps grow geometrically from about first_step."""
    def excess(ratio):
        return first_step * np.sum(ratio ** np.arange(cells)) - length

    high = 2.0
    while excess(high) < 0:
        high *= 2.0
    ratio = brentq(excess, 1e-9, high, xtol=1e-15, rtol=4 * np.finfo(float).eps)
    steps = first_step * ratio ** np.arange(cells)
    nodes = start + np.concatenate([[0.0], np.cumsum(steps * (length / steps.sum()))])
    nodes[-1] = start + length
    return nodes


def section_grid(section, width_um, spacing_um, mesh=MESH):
    """Half-section grid from the victim's centre line, with its boxes and grounded sides.

    The victim's bottom lies at y = 0. The left side is the symmetry plane and carries no flux.
    """
    _positive("width", width_um)
    _positive("spacing", spacing_um)
    thickness, below, above = section.thickness_um, section.below_um, section.above_um
    scale = width_um if mesh.scale_um is None else mesh.scale_um
    up = mesh.cells_up

    # the counts across depend on the width and spacing only, so a fit's moves keep them
    def across(length):
        return max(mesh.cells_across, math.ceil(mesh.cells_across * length / scale - 1e-9))

    half = width_um / 2
    outer_edge = half + spacing_um + width_um
    size = thickness + (below or 0.0) + (above or 0.0) + outer_edge
    far = mesh.far_distance * size

    # across
    victim = end_clustered_axis(0.0, half, across(half), mesh.stretch)
    gap = clustered_axis(half, spacing_um, across(spacing_um), mesh.stretch)
    neighbour = clustered_axis(half + spacing_um, width_um, across(width_um), mesh.stretch)
    if below is not None and above is not None:
        outside = growing_axis(outer_edge, mesh.lateral_margin * (below + thickness + above), mesh.margin_cells,
                               neighbour[-1] - neighbour[-2])
    else:
        outside = growing_axis(outer_edge, far, mesh.far_cells, neighbour[-1] - neighbour[-2])
    x_nodes = np.concatenate([victim, gap[1:], neighbour[1:], outside[1:]])

    # up
    wire = clustered_axis(0.0, thickness, up, mesh.stretch)
    if below is None:
        under = -growing_axis(0.0, far, mesh.far_cells, wire[1] - wire[0])[::-1]
    else:
        under = clustered_axis(-below, below, up, mesh.stretch)
    if above is None:
        over = growing_axis(thickness, far, mesh.far_cells, wire[-1] - wire[-2])
    else:
        over = clustered_axis(thickness, above, up, mesh.stretch)
    y_nodes = np.concatenate([under, wire[1:], over[1:]])

    boxes = (Box(0.0, half, 0.0, thickness, 1.0),
             Box(half + spacing_um, outer_edge, 0.0, thickness, 0.0))
    far_ground = mesh.far_boundary == "ground"
    grounded = ["right"] if far_ground else []
    if below is not None or far_ground:
        grounded.append("bottom")
    if above is not None or far_ground:
        grounded.append("top")
    return x_nodes, y_nodes, boxes, tuple(grounded)


def shape_factors(section, width_um, spacing_um, mesh=MESH):
    """Total and one neighbour's coupling capacitance per unit length over the permittivity."""
    x_nodes, y_nodes, boxes, grounded = section_grid(section, width_um, spacing_um, mesh)
    victim, neighbour = conductor_charges(x_nodes, y_nodes, boxes, grounded)
    return 2.0 * victim, -neighbour


def shape_sensitivities(section, width_um, spacing_um, mesh, lengths, step=JACOBIAN_STEP):
    """Ground and coupling over the permittivity, and their derivatives by the log of each named length.

    Every capacitance is stationary in the potentials, so its derivative is the
    potentials' product through the derivative of the stencil weights alone, which
    takes no further solve. The weights are differenced with the grid moved.
    """
    x_nodes, y_nodes, boxes, grounded = section_grid(section, width_um, spacing_um, mesh)
    field = _Field(x_nodes, y_nodes, boxes, grounded)
    victim, neighbour = field.potentials([[1.0, 0.0], [0.0, 1.0]]).T
    charges = field.charges(victim)
    total, coupling = 2.0 * charges[0], -charges[1]
    victim_steps = field.differences(victim)
    neighbour_steps = field.differences(neighbour)

    derivatives = []
    for name in lengths:
        moved = dataclasses.replace(section, **{name: getattr(section, name) * math.exp(step)})
        moved_x, moved_y, _, _ = section_grid(moved, width_um, spacing_um, mesh)
        if len(moved_x) != len(x_nodes) or len(moved_y) != len(y_nodes):
            raise ValueError("the grid changed its cell counts under a small move")
        change = (edge_conductances(moved_x, moved_y) - field.conductance) / step
        total_change = 2.0 * np.dot(change, victim_steps * victim_steps)
        coupling_change = -np.dot(change, victim_steps * neighbour_steps)
        derivatives.append((total_change - 2.0 * coupling_change, coupling_change))
    return (total - 2.0 * coupling, coupling), derivatives


def solve(section, width_um, spacing_um, mesh=MESH):
    """Ground and one neighbour's coupling in fF/um of a victim between two equal neighbours."""
    total, coupling = shape_factors(section, width_um, spacing_um, mesh)
    unit = VACUUM_PERMITTIVITY_FF_PER_UM * section.permittivity
    return unit * (total - 2.0 * coupling), unit * coupling


# fit

def fitted_section(rules, layer_number, context, minimum_width_um, cache_folder, mesh=None,
                   max_evaluations=FIT_EVALUATIONS, write=True):
    """Cross-section fitted to the rules' minimum-width rows of a context, cached in cache_folder if given.

    The fit's mesh takes the minimum width as its scale, and a wide wire is solved
    on the same one. With one dielectric the section turned upside down is the same
    section, so the two heights can come out either way round.
    """
    rules = _rules(rules)
    path = str(rules.path)
    table = context_table(rules, layer_number, context)
    if abs(table.width - minimum_width_um) > TOLERANCE_UM:
        raise InputError(f"{table.label} is for width {table.width:g} um, not the minimum width "
                         f"{minimum_width_um:g} um", path, table.line)
    if mesh is None:
        mesh = dataclasses.replace(MESH, scale_um=float(minimum_width_um))
    rows, lines, folded = coupling_rows(path, table)
    open_below, open_above = table.over is None, table.under is None
    parameters = 4 - open_below - open_above
    if len(rows) < parameters:
        raise InputError(f"{table.label} has {len(rows)} rows with coupling, fewer than the {parameters} "
                         f"fitted parameters", path, table.line)

    # cache, in this process and in cache_folder when one is given
    digest = rules_digest(path)
    key = _cache_key(digest, layer_number, context, minimum_width_um, mesh, max_evaluations)
    cache_path = None if cache_folder is None else _cache_path(cache_folder, layer_number, context, key)
    if key in _FITS:
        if write and cache_path is not None and not cache_path.exists():
            _write_cache(cache_path, key, _FITS[key])
        return _FITS[key]
    if cache_path is not None and cache_path.exists():
        _FITS[key] = _read_cache(cache_path, key)
        return _FITS[key]

    started = time.perf_counter()
    section, evaluations = _fit(rows, minimum_width_um, open_below, open_above, mesh, max_evaluations,
                                table.label, path, table.line)
    residuals = []
    for spacing, ground, coupling in rows:
        ground_solve, coupling_solve = solve(section, minimum_width_um, spacing, mesh)
        residuals.append(Residual(spacing, ground, ground_solve, coupling, coupling_solve))
    fit = Fit(section=section, layer_number=layer_number, context=context,
              minimum_width_um=float(minimum_width_um), rules_path=path, rules_sha256=digest,
              table_line=table.line, residuals=tuple(residuals), lines=lines, folded_spacings_um=folded, mesh=mesh,
              evaluations=evaluations, seconds=time.perf_counter() - started)
    if write and cache_path is not None:
        _write_cache(cache_path, key, fit)
    _FITS[key] = fit
    return fit


def save_fits(cache_folder):
    """Write every fit made or read in this process to cache_folder, where it is not there yet."""
    for key, fit in _FITS.items():
        path = _cache_path(cache_folder, fit.layer_number, fit.context, key)
        if not path.exists():
            _write_cache(path, key, fit)


def coupling_rows(path, table):
    """Rows with coupling as (spacing, ground, coupling) in um and fF/um, their lines and the folded spacings.

    Rows whose coupling the rules generator folded into ground (zero coupling at the
    widest spacings) do not split ground from coupling and are left out.
    """
    rows, lines, folded = [], [], []
    for index, spacing in enumerate(table.dist):
        line = None if table.first_row is None else table.first_row + index
        coupling, fringe = table.coupling[index], table.fringe[index]
        if not all(math.isfinite(value) for value in (spacing, coupling, fringe)):
            raise InputError(f"{table.label} row at {spacing:g} um has a value that is not finite", path, line)
        if not spacing > 0 or not fringe > 0 or coupling < 0:
            raise InputError(f"{table.label} row at {spacing:g} um needs a positive spacing and ground and "
                             f"a coupling of at least zero, not {coupling:g} and {fringe:g}", path, line)
        if coupling == 0:
            folded.append(spacing)
            continue
        if folded:
            raise InputError(f"{table.label} row at {spacing:g} um has coupling after the zero coupling at "
                             f"{folded[0]:g} um", path, line)
        rows.append((spacing, 2.0 * fringe * RCX_PER_UM, coupling * RCX_PER_UM))
        lines.append(line)
    return tuple(rows), tuple(lines), tuple(folded)


def rules_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise InputError(f"cannot read the rules: {error.strerror}", path) from None


def _fit(rows, width, open_below, open_above, mesh, max_evaluations, label, path, line):
    spacings = [row[0] for row in rows]
    targets = np.array([value for row in rows for value in row[1:]])
    names = ["thickness_um"] + ["below_um"] * (not open_below) + ["above_um"] * (not open_above)
    memory = {}

    def section_of(logs, permittivity=1.0):
        lengths = dict(zip(names, (float(value) for value in np.exp(logs))))
        return Section(lengths["thickness_um"], lengths.get("below_um"), lengths.get("above_um"), float(permittivity))

    def figures(logs):
        # ground and coupling per unit permittivity, rules order, with their log-length derivatives
        key = logs.tobytes()
        if key not in memory:
            section = section_of(logs)
            values, derivatives = [], []
            for spacing in spacings:
                value, derivative = shape_sensitivities(section, width, spacing, mesh, names)
                values.extend(value)
                derivatives.extend(zip(*derivative))
            unit = VACUUM_PERMITTIVITY_FF_PER_UM
            memory[key] = unit * np.array(values), unit * np.array(derivatives)
        return memory[key]

    def residuals(parameters):
        return math.exp(parameters[-1]) * figures(parameters[:-1])[0] / targets - 1.0

    def jacobian(parameters):
        values, derivatives = figures(parameters[:-1])
        scale = math.exp(parameters[-1]) / targets
        return np.column_stack([scale[:, None] * derivatives, scale * values])

    # start at the old model's aspect ratio with the best permittivity for it; the section turned
    # upside down is the same section, so equal heights would never part and the start keeps them apart
    start = np.log(START_ASPECT * width * np.array([START_SPREAD ** index for index in range(len(names))]))
    ratio = figures(start)[0] / targets
    start = np.append(start, math.log(np.sum(ratio) / np.sum(ratio * ratio)))

    low = np.array([math.log(LENGTH_BOUNDS[0] * width)] * len(names) + [math.log(PERMITTIVITY_BOUNDS[0])])
    high = np.array([math.log(LENGTH_BOUNDS[1] * width)] * len(names) + [math.log(PERMITTIVITY_BOUNDS[1])])
    start = np.clip(start, low + 1e-3, high - 1e-3)
    result = least_squares(residuals, start, jac=jacobian, bounds=(low, high), method="trf",
                           max_nfev=max_evaluations)
    if result.status <= 0:
        raise InputError(f"the cross-section fit to {label} did not converge: {result.message}", path, line)
    if np.any(result.active_mask != 0):
        stuck = [name for name, active in zip(names + ["permittivity"], result.active_mask) if active]
        raise InputError(f"the cross-section fit to {label} ended on the bound of {', '.join(stuck)}, "
                         f"so the rules do not settle it", path, line)
    return section_of(result.x[:-1], math.exp(result.x[-1])), int(result.nfev)


# cache

def _cache_path(cache_folder, layer_number, context, key):
    return Path(cache_folder) / f"section_M{layer_number}_{context.replace('/', '_')}_{key[:16]}.json"


def _cache_key(digest, layer_number, context, minimum_width_um, mesh, max_evaluations):
    parts = [CACHE_FORMAT, SOLVER_VERSION, digest, str(layer_number), context, repr(float(minimum_width_um)),
             json.dumps(mesh.to_json(), sort_keys=True), str(max_evaluations)]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def _content_digest(record):
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def _write_cache(path, key, fit):
    record = {"format": CACHE_FORMAT, "key": key, "fit": fit.to_json()}
    record["digest"] = _content_digest(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        json.dump(record, stream, indent=1, sort_keys=True)
    os.replace(temporary, path)


def _read_cache(path, key):
    remedy = "remove the file to fit again"
    path = str(path)
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CacheError(path, f"cannot be read ({error})", remedy) from None
    if not isinstance(record, dict) or set(record) != {"format", "key", "fit", "digest"}:
        raise CacheError(path, "does not have the fields of a section fit", remedy)
    if record["format"] != CACHE_FORMAT or record["key"] != key:
        raise CacheError(path, "belongs to another rules file, context or solver", remedy)
    digest = record.pop("digest")
    if digest != _content_digest(record):
        raise CacheError(path, "does not match its own digest", remedy)
    try:
        return Fit.from_json(record["fit"])
    except (TypeError, ValueError, KeyError) as error:
        raise CacheError(path, f"holds a fit that cannot be read ({error})", remedy) from None


# wide wires

def wide_figures(fit, ground_minimum, coupling_minimum, minimum_width_um, width_um, spacing_um, height_factor=1.0):
    """The rules' minimum-width figures at a spacing times the solve's wide-to-minimum ratios."""
    section = fit.section.with_heights(height_factor)
    ground_wide, coupling_wide = solve(section, width_um, spacing_um, fit.mesh)
    ground_narrow, coupling_narrow = solve(section, minimum_width_um, spacing_um, fit.mesh)
    return ground_minimum * ground_wide / ground_narrow, coupling_minimum * coupling_wide / coupling_narrow


def wide_capacitance(fit, rules, layer_number, context, minimum_width_um, width_um, spacing_um, height_factor=1.0):
    """Ground and one neighbour's coupling in fF/um of a wire of width_um, anchored at the rules."""
    ground_minimum, coupling_minimum = _rules_figures(fit, rules, layer_number, context, minimum_width_um, spacing_um)
    return wide_figures(fit, ground_minimum, coupling_minimum, minimum_width_um, width_um, spacing_um, height_factor)


def wide_report(fit, rules, layer_number, context, minimum_width_um, width_um, spacing_um, factors=HEIGHT_FACTORS):
    """Anchored and absolute figures of a wide wire with the fitted heights scaled by each factor."""
    ground_minimum, coupling_minimum = _rules_figures(fit, rules, layer_number, context, minimum_width_um, spacing_um)
    report = []
    for factor in factors:
        anchored = wide_figures(fit, ground_minimum, coupling_minimum, minimum_width_um, width_um, spacing_um, factor)
        absolute = solve(fit.section.with_heights(factor), width_um, spacing_um, fit.mesh)
        report.append(WideFigures(float(factor), *anchored, *absolute))
    return tuple(report)


def _rules_figures(fit, rules, layer_number, context, minimum_width_um, spacing_um):
    rules = _rules(rules)
    path = str(rules.path)
    wanted = (layer_number, context, float(minimum_width_um))
    if (fit.layer_number, fit.context, fit.minimum_width_um) != wanted:
        raise IrlpiError(f"the fit is for M{fit.layer_number} in {fit.context} at {fit.minimum_width_um:g} um, "
                         f"not M{layer_number} in {context} at {minimum_width_um:g} um")
    if rules_digest(path) != fit.rules_sha256:
        raise InputError("the rules are not those the section was fitted to", path)
    table = context_table(rules, layer_number, context)
    return table_capacitance(path, table, spacing_um)


def _rules(rules):
    return rules if isinstance(rules, RcxRules) else read_rcx(rules)




# a net of the study domain

def context_capacitance(lef_layer, rcx, layer_number, width, spacing, context=DEFAULT_CONTEXT, neighbours=True,
                        cache_folder=None):
    """Ground and one neighbour's coupling per micron of a wire of the given width, in fF/um."""
    ground, coupling = minimum_width_capacitance(lef_layer, rcx, layer_number, spacing, context, neighbours)
    if abs(width - lef_layer.width) <= TOLERANCE_UM:
        return ground, coupling
    fit = fitted_section(rcx, layer_number, context, lef_layer.width, cache_folder)
    return wide_figures(fit, ground, coupling, lef_layer.width, width, spacing)


def net_capacitance_bound(lef_layer, rcx, layer_number, width, spacing, length_um, miller, context=DEFAULT_CONTEXT,
                          cache_folder=None):
    """Ground plus both couplings at a Miller factor of a net, in fF."""
    match = LAYER_NAME.fullmatch(lef_layer.name)
    if match and int(match.group(1)) != layer_number:
        raise ValueError(f"layer {lef_layer.name} is not Metal {layer_number}")
    if length_um < 0 or miller < 0:
        raise ValueError("length and Miller factor must not be negative")

    check_width(lef_layer, width)
    minimum = lef_layer.min_spacing(width)
    if spacing < minimum - TOLERANCE_UM:
        raise InputError(
            f"{lef_layer.name} spacing {spacing:g} um is below {minimum:g} um required at width {width:g} um",
            lef_layer.path,
            lef_layer.line,
        )

    ground, coupling = context_capacitance(lef_layer, rcx, layer_number, width, spacing, context,
                                           cache_folder=cache_folder)
    return length_um * (ground + 2.0 * miller * coupling)
