# Setup and hold search

import itertools
from pathlib import Path

from .decks import search_deck
from .model import (HOLD_EXCURSION, SEARCH_COPIES, SEARCH_RESOLUTION_NS, SEARCH_ROUNDS, SLEW_HIGH, SLEW_LOW,
                    CharError, need, run_ngspice)


def stores(search, values, out_supply, index, where):
    """Return whether copy index ends on the value that the constraint keeps. For hold, a held output
    must also move less than HOLD_EXCURSION of its supply towards the other rail."""
    # Check the final value
    end = need(values, f"end_{index}", where) / out_supply
    wanted = search.edge if search.kind == "setup_falling" else 1 - search.edge
    settled = end >= 0.9 if wanted else end <= 0.1
    if search.kind == "setup_falling":
        return settled

    # Check the hold excursion
    moved = (need(values, f"most_{index}", where) / out_supply if wanted == 0
             else 1 - need(values, f"least_{index}", where) / out_supply)
    return settled and moved < HOLD_EXCURSION


def find_boundary(works, low, high, copies=SEARCH_COPIES, rounds=SEARCH_ROUNDS, resolution=SEARCH_RESOLUTION_NS):
    """Return the least gap above which every gap tried works, narrowing in from a failing low and a
    working high. The low end must fail and the high end must work, or the search is refused.

    Only the first round simulates the two ends. Later rounds take them as known, because a gap
    within a picosecond or two of the boundary can go either way in decks whose edges fall at
    other absolute times.
    """
    def tried(gaps):
        results = works(gaps)
        if len(results) != len(gaps):
            raise CharError(f"{len(results)} results for {len(gaps)} gaps")
        return results

    # Try the whole span
    gaps = [low + (high - low) * index / (copies - 1) for index in range(copies)]
    results = tried(gaps)
    if results[0] or not results[-1]:
        raise CharError(f"no boundary between {low:.4g} ns and {high:.4g} ns: the ends give {results[0]} "
                        f"and {results[-1]}")

    # Narrow to the last failure
    for _ in range(rounds):
        first = max(index for index, ok in enumerate(results) if not ok) + 1
        low, high = gaps[first - 1], gaps[first]
        if high - low <= resolution:
            return high
        inner = [low + (high - low) * index / (copies + 1) for index in range(1, copies + 1)]
        gaps, results = [low, *inner, high], [False, *tried(inner), True]
    raise CharError(f"the boundary is still wider than {resolution} ns after {rounds} rounds")


def search_constraint(intent, corner, netlist, latch, search, run_dir):
    """Return the setup or hold at one pair of slews, the least gap at which the latch still keeps
    the right value."""
    # Bound the gap by ramps
    ramps = [slew / (SLEW_HIGH - SLEW_LOW) for slew in (search.data_slew, search.enable_slew)]
    low, high = -sum(ramps) - 0.2, sum(ramps) + 0.5
    where = f"{intent['cell']} {corner.name} {search}"
    rounds = itertools.count()

    # Simulate one set of gaps
    def works(gaps):
        text, out_supply = search_deck(intent, corner, netlist, latch, search, gaps)
        values = run_ngspice(text, Path(run_dir) / f"round{next(rounds)}")
        return [stores(search, values, out_supply, index, where) for index in range(len(gaps))]

    return find_boundary(works, low, high)
