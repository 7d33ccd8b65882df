from dataclasses import dataclass
from pathlib import Path

from irlpi.bus.deck import victim_arc
from irlpi.char.cells import load_cells, select
from irlpi.char.delay import related_edge
from irlpi.errors import InputError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.reader import read_library
from irlpi.reduce import textbook
from irlpi.reduce.ceff import effective_capacitance
from irlpi.reduce.driver import Driver, drive, edge_figures, read_conventions
from irlpi.reduce.follow import follow
from irlpi.reduce.holding import QUIET_RAIL, holding_resistance
from irlpi.reduce.moments import admittance_moments, pi_model
from irlpi.reduce.network import coupled_network, grounded_network, read_record, receiver_capacitance
from irlpi.reduce.opensta import clock_transition
from irlpi.reduce.source import CeffSource

PICOSECOND = 1e-12
FEMTOFARAD = 1e-15
EDGES = ("rise", "fall")
# Miller factors of the usual model: same-direction, quiet and opposite-direction neighbours
MILLER = (0.0, 1.0, 2.0)
# the pi is driven until its pin is this close to the far rail, so that the far end can pass 90 percent
PI_STOP = 0.99999
FIGURES = ("pin_delay_ps", "pin_transition_ps", "far_delay_ps", "far_transition_ps")


@dataclass(frozen=True)
class Net:
    """A bus record with what its reduction reads: the victim cell, its arc and library, and the holding."""
    path: Path
    record: dict
    cell: object
    arc: object
    library: object
    conventions: object
    library_folder: Path
    holding_ohm: float
    kit_header: object


def open_net(kit, corner_name, record_path, lib_folder, work, jobs):
    """The bus record at record_path with the victim cell's written library and the aggressors' holding."""
    record = read_record(record_path)
    if record["corner"] != corner_name:
        raise InputError(f"bus record is of corner {record['corner']}, not {corner_name}", record_path)
    cells = load_cells()
    cell = select(cells, [record["victim_driver"]])[0]
    folder = Path(lib_folder) / corner_name
    library = read_library(folder / f"{cell.name}.lib")
    holding = holding_resistance(kit, corner_name, work, record["aggressor_driver"], jobs)[QUIET_RAIL]
    return Net(Path(record_path), record, cell, victim_arc(cell), library, read_conventions(library), folder,
               holding, read_header(kit.liberty(corner_name)))


@dataclass(frozen=True)
class EdgeModels:
    """What one victim edge of a net is reduced with: networks, moments, pi models and Ceff by network name
    (coupled, miller_0, miller_1, miller_2), the cell's delay and transition tables and output current, and
    the two drivers of irlpi's figures."""
    edge: object
    conventions: object
    slew: float
    receiver_f: float
    tables: tuple
    current: object
    networks: dict
    moments: dict
    pis: dict
    ceffs: dict
    driver: Driver
    source: CeffSource

    @property
    def network(self):
        return self.networks["coupled"]

    @property
    def pi(self):
        return self.pis["coupled"]


def edge_models(net, direction):
    """The networks of one victim edge with their moments, pi models and Ceff, and the cell's drivers."""
    cell, arc, conventions = net.cell, net.arc, net.conventions
    slew = clock_transition(net.kit_header, read_header(net.library.path), related_edge(arc, direction))
    receiver = receiver_capacitance(net.library_folder, net.record["receiver"], _receiver_pin(net), direction)
    edge = conventions.edge(direction)
    tables = tuple(net.library.timing_table(cell.name, arc.pin, arc.related, arc.timing_type, name)
                   for name in (f"cell_{direction}", f"{direction}_transition"))
    current = net.library.output_current(cell.name, arc.pin, arc.related, arc.timing_type, direction)

    # networks and their reductions
    networks = {"coupled": coupled_network(net.record, net.holding_ohm, receiver)}
    for factor in MILLER:
        networks[_miller(factor)] = grounded_network(net.record, receiver, factor)
    moments = {name: admittance_moments(network.conductance, network.capacitance)
               for name, network in networks.items()}
    pis = {name: pi_model(values) for name, values in moments.items()}
    ceffs = {name: effective_capacitance(pi, *tables, slew, conventions, edge) for name, pi in pis.items()}

    # drivers of the bounded figures
    driver = Driver.from_table(current, slew, conventions)
    source = CeffSource.at(current, slew, ceffs["coupled"].capacitance_f / conventions.capacitance_unit,
                           conventions)
    return EdgeModels(edge, conventions, slew, receiver, tables, current, networks, moments, pis, ceffs, driver,
                      source)


def reduce_edge(net, direction):
    """Every figure of one victim edge: moments, pi models, Ceff, irlpi's figures and the textbook's."""
    models = edge_models(net, direction)
    edge, conventions, networks, ceffs = models.edge, models.conventions, models.networks, models.ceffs
    reference = models.driver.reference_time
    # irlpi's figures, then the usual model's beside them
    pi_wave = pi_pin(models.source, models.pi, edge)
    figures = {"irlpi": irlpi_figures(models.driver, models.source, models.pi, models.network, edge, pi_wave),
               "through_pi": through_pi(models.source, edge, pi_wave)}
    for name in networks:
        figures[f"ceff_ramp_{name}"] = ramp_figures(ceffs[name], networks[name], edge, conventions, reference)
    figures["ramp_resistance_miller_1"] = resistance_figures(ceffs["miller_1"], models.tables[1], models.slew,
                                                             networks["miller_1"], edge, conventions, reference)
    return {
        "input_slew_ps": models.slew * conventions.time_unit / PICOSECOND,
        "receiver_ff": models.receiver_f / FEMTOFARAD,
        "moments": {name: list(values) for name, values in models.moments.items()},
        "pi": {name: {"near_ff": pi.near_f / FEMTOFARAD, "resistance_ohm": pi.resistance_ohm,
                      "far_ff": pi.far_f / FEMTOFARAD} for name, pi in models.pis.items()},
        "ceff": {name: {"ceff_ff": value.capacitance_f / FEMTOFARAD, "delay_ps": value.delay_s / PICOSECOND,
                        "transition_ps": value.transition_s / PICOSECOND, "steps": value.steps}
                 for name, value in ceffs.items()},
        "figures": figures,
    }


def irlpi_figures(driver, source, pi, network, edge, pi_wave=None):
    """The bounded figures: driver pin from the cell's current on the coupled network, far end through the pi.

    The Ceff source drives the pi, and the pi's pin waveform (pi_wave, made
    here when not given) drives the coupled network for the far end and the
    receiver input.
    """
    # driver pin
    response = drive(driver, network.conductance, network.capacitance, nodes=(0,))
    pin = edge_figures(edge, driver.reference_time, response.times,
                       edge.sign * (response.voltages[:, 0] - edge.start_rail))
    # far end through the pi
    times, progress = pi_wave or pi_pin(source, pi, edge)
    grid, _, far = follow(times, progress, network.conductance, network.capacitance, [network.far],
                          edge.upper_level * edge.swing)
    return _in_ps(pin + edge_figures(edge, source.reference_time, grid, far[:, 0]))


def through_pi(source, edge, pi_wave):
    """The pin figures of the Ceff source on the pi alone, reported beside."""
    delay, transition = edge_figures(edge, source.reference_time, *pi_wave)
    return {"pin_delay_ps": delay / PICOSECOND, "pin_transition_ps": transition / PICOSECOND}


def pi_pin(source, pi, edge):
    """Times and pin progress of the Ceff source on the pi, run until the pin is at the far rail."""
    conductance, capacitance = pi.matrices()
    response = drive(source, conductance, capacitance, nodes=(0, 1), stop_level=PI_STOP)
    return response.times, edge.sign * (response.voltages[:, 0] - edge.start_rail)


def ramp_figures(ceff, network, edge, conventions, reference):
    """The textbook ramp at Ceff: the table's figures at the pin, and the ramp through the network."""
    grid, _, far = textbook.ceff_ramp(ceff, edge, conventions, network, reference)
    return _in_ps((ceff.delay_s, ceff.transition_s) + edge_figures(edge, reference, grid, far[:, 0]))


def resistance_figures(ceff, transition_table, slew, network, edge, conventions, reference):
    """The ramp behind a resistance fitted at Ceff, on the network."""
    resistance, ramp, start = textbook.thevenin(ceff, transition_table, slew, conventions, edge)
    grid, _, nodes = textbook.ramp_behind_resistance(resistance, ramp, start, edge, network, reference)
    values = edge_figures(edge, reference, grid, nodes[:, 0]) + edge_figures(edge, reference, grid, nodes[:, 1])
    return _in_ps(values) | {"resistance_ohm": resistance}


def transistor_figures(record, direction):
    """The bus run's quiet figures of the victim edge, in ps."""
    quiet = record["quiet"][direction]
    return {"pin_delay_ps": quiet["near_delay"], "pin_transition_ps": quiet["near_slew"],
            "far_delay_ps": quiet["far_delay"], "far_transition_ps": quiet["far_slew"]}


def _in_ps(values):
    return {name: value / PICOSECOND for name, value in zip(FIGURES, values)}


def _miller(factor):
    return f"miller_{factor:g}"


def _receiver_pin(net):
    receiver = select(load_cells(), [net.record["receiver"]])[0]
    return receiver.inputs[0]
