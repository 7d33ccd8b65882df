import json
from pathlib import Path

from irlpi import __version__
from irlpi.reduce.net import EDGES, open_net, reduce_edge, transistor_figures
from irlpi.spice.workfolder import new_run_name

UNITS = {
    "moments": "y0 in S, y1 in F, y2 in F s, y3 in F s^2",
    "pi": "near_ff and far_ff in fF, resistance_ohm in ohm",
    "ceff": "ceff_ff in fF, delay_ps and transition_ps from the cell's NLDM tables in ps",
    "figures": "ps; delays from the clock input's threshold, transitions between the slew thresholds over the "
               "slew derate",
}
# what each set of figures is, in the order that reports give them
METHODS = {
    "irlpi": "driver pin: the cell's output current on the coupled network; far end: the cell's current at Ceff "
             "on the coupled pi, its pin waveform through the coupled network",
    "through_pi": "driver pin of the cell's current at Ceff on the coupled pi",
    "ceff_ramp_coupled": "table delay and transition at Ceff of the coupled pi, as a ramp through the coupled "
                         "network",
    "ceff_ramp_miller_1": "the usual model: Ceff of the victim's pi with its coupling grounded at Miller factor 1, "
                          "as a ramp through that ladder",
    "ceff_ramp_miller_0": "the usual model at Miller factor 0 (neighbours switching the same way)",
    "ceff_ramp_miller_2": "the usual model at Miller factor 2 (neighbours switching the opposite way)",
    "ramp_resistance_miller_1": "a ramp behind a resistance fitted at the usual model's Ceff, through the "
                                "grounded ladder",
}


def reduce_record(kit, corner_name, record_path, lib_folder, work, jobs, command):
    """Reduce one bus record, both victim edges, into a record of WORK/reduce."""
    net = open_net(kit, corner_name, record_path, lib_folder, work, jobs)
    return {
        "generated_by": f"irlpi {__version__}: {command}",
        "run": new_run_name(work, f"reduce-{corner_name}"),
        "bus_record": str(record_path),
        "bus_run": net.record["run"],
        "library": str(net.library.path),
        "cell": net.cell.name,
        "arc": f"{net.arc.related} to {net.arc.pin} {net.arc.timing_type}",
        "length_um": net.record["bus"]["length_um"],
        "receiver_load_inputs": net.record.get("receiver_load_inputs"),
        "holding_ohm": net.holding_ohm,
        "aggressor_driver": net.record["aggressor_driver"],
        "units": UNITS,
        "methods": METHODS,
        "edges": {direction: reduce_edge(net, direction) | {"ngspice": transistor_figures(net.record, direction)}
                  for direction in EDGES},
    }


def write_reduction(work, name, reduction):
    folder = Path(work) / "reduce"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(reduction, indent=1) + "\n")
    return path
