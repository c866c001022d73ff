from pathlib import Path

from . import sim
from .kit import subckt_ports
from .corners import CELLS, full_name

DECKS = Path(__file__).resolve().parent.parent / "decks"

# tight enough that a point moves by under 5% of the bound against reltol=1e-6 with a 20x finer step
OPTIONS = "method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16 abstol=1e-10 klu noinit"
STEPS_PER_RAMP = 50
START_S = 20e-12

OPPOSITE = {"rise": "fall", "fall": "rise"}


class TestbenchError(Exception):
    pass


# header thresholds

def input_threshold(header, edge):
    return header.input_rise if edge == "rise" else header.input_fall


def output_threshold(header, edge):
    return header.output_rise if edge == "rise" else header.output_fall


def slew_thresholds(header, edge):
    """The lower and upper slew thresholds of an edge in the order the edge crosses them."""
    if edge == "rise":
        return header.slew_lower_rise, header.slew_upper_rise
    return header.slew_upper_fall, header.slew_lower_fall


def ramp_s(header, slew, edge):
    """Full 0 to 100% time of a straight input ramp whose measured slew is slew times the derate."""
    first, last = slew_thresholds(header, edge)
    return slew * header.time_unit_s * header.derate / abs(last - first)


def settling_s(header, transition):
    return 4 * transition * header.time_unit_s * header.derate / 0.6


def edges(arc):
    if arc.sense == "positive_unate":
        return (("rise", "rise"), ("fall", "fall"))
    if arc.sense == "negative_unate":
        return (("rise", "fall"), ("fall", "rise"))
    raise TestbenchError(f"arc {arc.related} to {arc.pin} has sense {arc.sense}, which brwire does not characterise")


# meas lines

def level(header, fraction):
    return f"{fraction * header.vdd:.6g}"


def delay_meas(header, name, source, in_edge, sink, out_edge):
    return (f"meas tran {name} trig v({source}) val={level(header, input_threshold(header, in_edge))} {in_edge}=1"
            f" targ v({sink}) val={level(header, output_threshold(header, out_edge))} {out_edge}=1")


def transition_meas(header, name, node, edge):
    first, last = slew_thresholds(header, edge)
    return (f"meas tran {name} trig v({node}) val={level(header, first)} {edge}=1"
            f" targ v({node}) val={level(header, last)} {edge}=1")


def ramp_pwl(header, source, slew, edge, hold_s):
    """alter line that turns source into a straight ramp of the edge starting at START_S."""
    ramp = ramp_s(header, slew, edge)
    start, end = (0.0, header.vdd) if edge == "rise" else (header.vdd, 0.0)
    return (f"alter @{source}[pwl] = [ 0 {start:g} {START_S:.6g} {start:g} {START_S + ramp:.6g} {end:g}"
            f" {hold_s:.6g} {end:g} ]")


# arc decks

def edge_steps(header, arc, name, slew, load, in_edge, out_edge, tail_s, charge=False):
    """Control lines of one transient: the load, the input ramp, and the meas lines of the edge."""
    ramp = ramp_s(header, slew, in_edge)
    stop = START_S + ramp + tail_s
    lines = [
        f"alter cload = {load * header.cap_unit_f:.6g}",
        ramp_pwl(header, "vin", slew, in_edge, 2 * stop),
        f"tran {ramp / STEPS_PER_RAMP:.6g} {stop:.6g} 0 {stop / 50:.6g}",
    ]
    if charge:
        lines.append(f"meas tran {name}_charge_{in_edge} integ i(vin) from=0 to={stop:.6g}")
    else:
        pin, out = arc.related.lower(), arc.pin.lower()
        lines += [
            delay_meas(header, f"{name}_cell_{out_edge}", pin, in_edge, out, out_edge),
            transition_meas(header, f"{name}_{out_edge}_transition", out, out_edge),
        ]
    lines.append("destroy all")
    return lines


def connections(netlist):
    return " ".join(port.lower() for port in subckt_ports(netlist))


def supplies(header):
    return {"temp": f"{header.temperature:g}", "options": OPTIONS, "vdd": f"{header.vdd:g}"}


def arc_deck(header, twin, cell, netlist, arc, label, steps):
    return sim.render(DECKS / "arc.sp", {
        "label": label,
        **supplies(header),
        "input": arc.related.lower(),
        "connections": connections(netlist),
        "cell": full_name(twin, cell),
        "output": CELLS[cell].output.lower(),
        "steps": "\n".join(steps),
    })


def files(models, netlist):
    return {"header.spice": models, "cell.spice": netlist}
