import datetime
from dataclasses import dataclass

from irlpi import __version__
from irlpi.bus.ladder import ladder_totals
from irlpi.bus.run import grounded
from irlpi.char.cells import load_cells, select
from irlpi.errors import IrlpiError
from irlpi.reduce.network import record_bus

DESIGN = "bus"
NET = "victim_wire"
DRIVER = "driver"
RECEIVER = "receiver"
LOAD_PORT = "receiver_output"


@dataclass(frozen=True)
class Pins:
    """Pin names of the bus net's cells, from the cell table."""
    clock: str
    side: tuple
    driver_output: str
    receiver_input: str
    receiver_output: str


def net_pins(record, cells=None):
    """The clock, side inputs and output of the victim driver, and the receiver's input and output."""
    cells = cells or load_cells()
    victim, receiver = select(cells, [record["victim_driver"], record["receiver"]])
    if victim.clock is None or len(victim.outputs) != 1:
        raise IrlpiError(f"{victim.name} needs a clock and one output to drive the bus net")
    if len(receiver.inputs) != 1 or len(receiver.outputs) != 1:
        raise IrlpiError(f"{receiver.name} needs one input and one output to receive the bus net")
    side = tuple(pin for pin in victim.inputs if pin != victim.clock)
    return Pins(victim.clock, side, victim.outputs[0], receiver.inputs[0], receiver.outputs[0])


def victim_spef(record, pins, segments=None, miller=1.0, source="bus record"):
    """The victim wire as one *D_NET of pi sections, its coupling grounded at a Miller factor."""
    segments = record["segments"] if segments is None else segments
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise IrlpiError(f"segments must be a whole number of at least 1, not {segments!r}")
    bus = grounded(record_bus(record), miller)
    totals = ladder_totals(bus)
    section_ohm = totals["resistance_ohm"] / segments
    section_ff = totals["ground_f"] / segments * 1e15

    def node(point):
        if point == 0:
            return f"{DRIVER}:{pins.driver_output}"
        if point == segments:
            return f"{RECEIVER}:{pins.receiver_input}"
        return f"{NET}:{point}"

    now = datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M:%S %Y")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{DESIGN}"',
        f'*DATE "{now}"',
        '*VENDOR "irlpi"',
        '*PROGRAM "irlpi"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {record['victim_driver']} victim of {source}, {segments} pi sections, coupling grounded at "
        f"Miller {miller:g}",
        "",
        f"*D_NET {NET} {totals['ground_f'] * 1e15:.9g}",
        "",
        "*CONN",
        f"*I {DRIVER}:{pins.driver_output} O *D {record['victim_driver']}",
        f"*I {RECEIVER}:{pins.receiver_input} I *D {record['receiver']}",
        "",
        "*CAP",
    ]
    for point in range(segments + 1):
        share = 0.5 if point in (0, segments) else 1.0
        lines.append(f"{point + 1} {node(point)} {share * section_ff:.9g}")
    lines += ["", "*RES"]
    for section in range(segments):
        lines.append(f"{section + 1} {node(section)} {node(section + 1)} {section_ohm:.9g}")
    lines += ["*END", ""]
    return "\n".join(lines)


def bus_netlist(record, pins):
    """Structural Verilog of the victim driver, the net and the receiver, its output on a port."""
    inputs = (pins.clock,) + pins.side
    connections = ", ".join(f".{pin}({pin})" for pin in inputs) + f", .{pins.driver_output}({NET})"
    lines = [
        f"// {record['victim_driver']} driving {record['receiver']} over the bus victim wire",
        f"module {DESIGN} ({', '.join(inputs)}, {LOAD_PORT});",
        *(f"  input {pin};" for pin in inputs),
        f"  output {LOAD_PORT};",
        f"  wire {NET};",
        f"  {record['victim_driver']} {DRIVER} ({connections});",
        f"  {record['receiver']} {RECEIVER} (.{pins.receiver_input}({NET}), .{pins.receiver_output}({LOAD_PORT}));",
        "endmodule",
        "",
    ]
    return "\n".join(lines)
