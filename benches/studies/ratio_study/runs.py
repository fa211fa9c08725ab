# Simulation runs and boundary search

import re
import statistics
import threading
from pathlib import Path

from dimrail import ngspice

from . import RESOLUTION, StudyError, say
from .strength import rule_ratio


class Runner:
    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.count = 0

    def run(self, name, deck, cell=None, wanted=()):
        """Run one deck in its own folder and return its figures. A folder that already holds a
        finished run of the same deck and cell is read again."""
        files = {"cell.spice": cell} if cell is not None else None
        with self.slots:
            try:
                done = ngspice.run(deck, self.folder / name, files=files, reuse=True)
            except ngspice.SpiceError as error:
                raise StudyError(str(error)) from error
        if done.simulated:
            with self.lock:
                self.count += 1

        # Name each current by its source alone, as the decks print abs(i(source))
        values = {re.sub(r"^abs\(i\((\w+)\)\)$", r"\1", key): value for key, value in done.figures.items()}
        missing = [key for key in wanted if key not in values]
        if missing:
            raise StudyError(f"ngspice gave no {', '.join(missing)} in {done.folder}")
        return values


def label(value):
    return f"{value:.4f}"


class Study:
    def __init__(self, runner, samples):
        self.runner = runner
        self.samples = samples

    def flips(self, sweep, point, value, seed=None):
        deck = sweep.deck(point, value, seed)
        wanted = [name for name, _, _ in re.findall(r"meas tran (\w+) find v\((\S+)\) at=(\S+)", deck)]
        where = f"{sweep.key}/{point}/" + (f"seed{seed}/" if seed else "") + label(value)
        values = self.runner.run(where, deck, sweep.cell(value), wanted)
        return sweep.passes(values, point), values

    def currents(self, sweep, point, value):
        where = f"{sweep.key}/{point}/currents/{label(value)}"
        values = self.runner.run(where, sweep.currents_deck(point, value), None, ["vwriter", "vholder"])
        return values["vwriter"], values["vholder"]

    def bisect(self, sweep, point, failing, passing, seed=None):
        """Narrow a failing and a passing value down to the resolution."""
        while abs(passing - failing) > RESOLUTION * max(failing, passing):
            middle = round((failing + passing) / 2, 6)
            if self.flips(sweep, point, middle, seed)[0]:
                passing = middle
            else:
                failing = middle
        return failing, passing

    def sweep_point(self, sweep, point):
        # Run the grid
        outcomes = []
        for value in sweep.grid:
            passed, values = self.flips(sweep, point, value)
            writer, holder = self.currents(sweep, point, value)
            model_writer, model_holder = sweep.model(point, value)
            outcomes.append({"value": value, "passes": passed, "model": model_writer / model_holder,
                             "ngspice": writer / holder, "writer_a": writer, "holder_a": holder,
                             "model_writer_a": model_writer, "model_holder_a": model_holder,
                             "delays_ns": [values[name] * 1e9 for name in ("delay_rise", "delay_fall")
                                           if name in values]})

        # Refuse grids without one boundary
        verdicts = [item["passes"] for item in outcomes]
        if not sweep.passes_above:
            verdicts = verdicts[::-1]
        changes = sum(first != second for first, second in zip(verdicts, verdicts[1:]))
        if changes != 1 or verdicts[0] or not verdicts[-1]:
            pattern = " ".join(f"{item['value']:g}:{'pass' if item['passes'] else 'fail'}" for item in outcomes)
            raise StudyError(f"{sweep.key} at {point}: the grid holds no single failure boundary ({pattern})")

        # Narrow the boundary
        index = next(number for number, item in enumerate(outcomes) if item["passes"] != outcomes[0]["passes"])
        failing, passing = outcomes[index - 1]["value"], outcomes[index]["value"]
        if not sweep.passes_above:
            failing, passing = passing, failing
        failing, passing = self.bisect(sweep, point, failing, passing)
        model_writer, model_holder = sweep.model(point, failing)
        ratio, ratio_point = rule_ratio(sweep, failing)
        say(f"  {sweep.key} at {point}: fails at {failing:.4f} um, passes at {passing:.4f} um, "
            f"model ratio {model_writer / model_holder:.3f}, rule ratio {ratio:.3f} ({ratio_point})")
        return {"grid": outcomes, "failing": failing, "passing": passing,
                "model": model_writer / model_holder, "rule": ratio, "rule_point": ratio_point}

    def sample(self, sweep, point, seed, failing, passing):
        """Bracket one mismatch sample's boundary, starting from the nominal one, and narrow it."""
        step = abs(passing - failing)
        toward_fail = -1 if sweep.passes_above else 1

        # Bracket the sample's boundary
        for _ in range(40):
            if not self.flips(sweep, point, failing, seed)[0]:
                break
            passing, failing = failing, round(failing + toward_fail * step, 6)
            if failing <= 0:
                raise StudyError(f"{sweep.key} sample {seed} passes down to no size")
        else:
            raise StudyError(f"{sweep.key} sample {seed} never fails")
        for _ in range(40):
            if self.flips(sweep, point, passing, seed)[0]:
                break
            failing, passing = passing, round(passing - toward_fail * step, 6)
        else:
            raise StudyError(f"{sweep.key} sample {seed} never passes")

        failing, _ = self.bisect(sweep, point, failing, passing, seed)
        ratio, _ = rule_ratio(sweep, failing)
        say(f"  {sweep.key} sample {seed}: fails at {failing:.4f} um, rule ratio {ratio:.3f}")
        return failing, ratio

    def mismatch(self, sweep, point, nominal, pool):
        spread = max(abs(nominal["passing"] - nominal["failing"]), 0.05 * nominal["failing"])
        passing = nominal["failing"] + (spread if sweep.passes_above else -spread)
        seeds = range(1, self.samples + 1)
        found = list(pool.map(lambda seed: self.sample(sweep, point, seed, nominal["failing"], round(passing, 6)),
                              seeds))
        ratios = [ratio for _, ratio in found]
        mean, sigma = statistics.mean(ratios), statistics.stdev(ratios)

        # Cover the worst sample too, where it lies past three sigma
        return {"point": point, "seeds": list(seeds), "failing": [value for value, _ in found], "ratios": ratios,
                "mean": mean, "sigma": sigma, "worst": max(ratios), "covered": max(mean + 3 * sigma, max(ratios))}
