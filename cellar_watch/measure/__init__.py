"""One module per measurement kind; each exposes ``item(bench, item, state) -> result``.

    edge_delay       rising_edge arcs: cell_rise/fall and transitions after the clock edge
    async_delay      clear/preset arcs: cell_rise/fall and transitions after an asynchronous pin
    constraint       setup/hold, recovery/removal, non_seq_setup/non_seq_hold, by bisection
    pulse_width      min_pulse_width, by bisection
    pin_capacitance  input pin capacitance by charge

What each one drives and expects comes from measure.scenario (the cell's logic); the stated
criteria are docs/criteria.md.
"""
from __future__ import annotations


def _items():
    from cellar_watch.measure import async_delay, constraint, edge_delay, pin_capacitance, pulse_width
    return {"edge_delay": edge_delay.item, "async_delay": async_delay.item, "constraint": constraint.item,
            "pulse_width": pulse_width.item, "pin_capacitance": pin_capacitance.item}


class _Lazy(dict):
    def __missing__(self, key):
        self.update(_items())
        return dict.__getitem__(self, key)


ITEMS = _Lazy()
