"""Resistor array from the schematic."""

from __future__ import annotations

from ..netlist import Subckt, find_resistor
from .record import LayoutError
from .resarray import ArrayRecord, res_array

__all__ = ["array_from_netlist"]


def array_from_netlist(sub: Subckt, name: str, pattern: str, dummies: int, nets: dict,
                       labels: bool, bottom_order: tuple = ()) -> ArrayRecord:
    """One array of the resistors `nets` names: label -> (net a, net b)."""
    found = {label: find_resistor(sub, a, b) for label, (a, b) in nets.items()}
    first = next(iter(found.values()))
    for label, res in found.items():
        if (res.model, res.w, res.l, res.body) != (first.model, first.w, first.l, first.body):
            raise LayoutError(
                f"{sub.name}: the resistors of one array must share device, W, L and body net; "
                f"{res.a}-{res.b} is {res.model} W={res.w} L={res.l} body {res.body}, "
                f"{first.a}-{first.b} is {first.model} W={first.w} L={first.l} body {first.body}")
        count = pattern.count(label)
        if len(res.units) != count:
            raise LayoutError(
                f"{sub.name}: the resistor {res.a}-{res.b} has {len(res.units)} units in the "
                f"schematic; the pattern {pattern} places {count} of label {label}")
    return res_array(
        name=name, device=first.model, w=first.w, l=first.l, pattern=pattern, dummies=dummies,
        connect={label: res.connect if len(res.units) > 1 else "series"
                 for label, res in found.items()},
        nets={label: (res.a, res.b) for label, res in found.items()},
        ring_net=first.body, bottom_order=bottom_order, labels=labels)
