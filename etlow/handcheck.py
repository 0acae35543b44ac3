"""One-point checks of energy, leakage and pin capacitance against a second calculation."""

import math

from . import kit, spice
from .characterise import (LEAKAGE_GMIN, MIN_LOAD, CharacterisationError, cell_values, Condition, Subject, arcs_of, leakage,
                      pilot, pin_capacitance, run_points)

LIMIT_PCT = 10.0
SECOND_GMIN = 1e-16
LARGE_LOAD = 10


def deviation_pct(measured: float, reference: float) -> float:
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference == 0:
        raise CharacterisationError(f"cannot compare {measured!r} with {reference!r}")
    return 100 * (measured - reference) / abs(reference)


def within(measured: float, reference: float, pct: float = LIMIT_PCT) -> bool:
    return abs(deviation_pct(measured, reference)) <= pct


# ENERGY

def switched_energy(subject: Subject, condition: Condition, drives: dict) -> tuple[float, float]:
    """Energy drawn from the supplies by a rising output into a load ten times max_capacitance, where
    the cell's own energy is small, and C V^2 of that load."""
    arc = arcs_of(subject)[0]
    guide, slews = pilot([arc], condition)
    guide.drives = drives
    load = LARGE_LOAD * subject.max_capacitance
    point = guide.point(arc, slews[0], load, "rise")
    figures = run_points([point], condition)[0]
    supplied = -condition.vdd * (figures["qpwr"] + figures["qpb"])
    return supplied, load * condition.vdd ** 2


# LEAKAGE

def leakage_pair(subject: Subject, condition: Condition) -> dict:
    """Leakage of every input vector at the characterisation gmin and at a tenth of it."""
    first = leakage([subject], condition, LEAKAGE_GMIN)[subject.name]
    second = leakage([subject], condition, SECOND_GMIN)[subject.name]
    return {vector: (first[vector], second[vector]) for vector in first}


# PIN CAPACITANCE

def step_deck(subject: Subject, condition: Condition, pin: str, edge: str, resistance: float,
              stop: float) -> spice.Deck:
    """The pin is driven by a step through a resistor, and the charge of the step source is integrated
    until the cell has settled; the charge over the swing must equal that of the input edge in the arc decks."""
    arc = next(arc for arc in arcs_of(subject) if arc.pin == pin)
    vdd = condition.vdd
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    inputs = [f"vstep drive 0 pwl(0 {first} 10p {first} 11p {last} 1 {last})", f"rdrive drive {pin} {resistance:.6g}"]
    inputs += [f"vside_{name.lower()} {name} 0 {vdd if level else 0}" for name, level in arc.side]
    steps = [f"tran {spice.spice_number(stop / 4000)} {spice.spice_number(stop)} 0 {spice.spice_number(stop / 1000)}",
             f"meas tran m0_charge integ i(vstep) from=0 to={spice.spice_number(stop)}"]
    values = cell_values(subject, condition)
    values.update(what=f"{pin} stepped through {resistance:.3g} ohm", inputs="\n".join(inputs), steps="\n".join(steps))
    name = f"{subject.name}/{pin}/{edge}/step"
    text = spice.render(spice.template("arc.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], ("m0_charge",))


def capacitance_pair(subject: Subject, condition: Condition, drives: dict) -> dict:
    """Charge over swing from the input edges of the arc decks and from a resistor step, per pin and edge."""
    arcs = arcs_of(subject)
    guide, slews = pilot(arcs, condition)
    guide.drives = drives
    middle = slews[len(slews) // 2]
    swing = pin_capacitance(arcs, condition, guide, middle)
    found = {}
    for (_, pin, edge), value in swing.items():
        # the RC time of the step is the full swing time of the middle slew
        resistance = middle / 0.6 / value
        settle = max(guide.stop(arc, out, middle, MIN_LOAD) for arc in arcs if arc.pin == pin for out in ("rise", "fall"))
        deck = step_deck(subject, condition, pin, edge, resistance, 20 * middle / 0.6 + settle)
        charge = spice.measure([deck])[0]["m0_charge"]
        # the step source delivers charge into a rising pin, so its current is negative there
        found[(pin, edge)] = (value, (-charge if edge == "rise" else charge) / condition.vdd)
    return found


def load_check(subject: Subject, condition: Condition, drives: dict) -> dict:
    """Every figure of the three checks, by name, as (etlow's value, second calculation), with the input
    edges of drives, (cell, pin) -> Drive, in the arc decks."""
    figures = {"switched energy": switched_energy(subject, condition, drives)}
    for vector, pair in leakage_pair(subject, condition).items():
        figures["leakage " + "".join(str(level) for _, level in vector)] = pair
    for (pin, edge), pair in capacitance_pair(subject, condition, drives).items():
        figures[f"{edge}_capacitance {pin}"] = pair
    return figures
