# Ratio margin study

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.studies.ratio_study import COLD_POINTS, StudyError, say  # noqa: E402
from benches.studies.ratio_study.decks import EXTRACTED  # noqa: E402
from benches.studies.ratio_study.report import margins_text, summary, tables  # noqa: E402
from benches.studies.ratio_study.runs import Runner, Study  # noqa: E402
from benches.studies.ratio_study.sweeps import SWEEPS  # noqa: E402

MARGINS = ROOT / "dimrail" / "data" / "margins.toml"
SAMPLES = 30
JOBS = 6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the ratio rule's margins from ngspice failure boundaries")
    parser.add_argument("--run", default=str(ROOT / "build" / "studies" / "ratio_margin"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--only", nargs="*", default=None, help="sweeps to run, by key")
    parser.add_argument("--write", action="store_true", help=f"write {MARGINS.relative_to(ROOT)}")
    parser.add_argument("--tables", action="store_true", help="print the study page's tables from the last run")
    args = parser.parse_args(argv)

    # Print the last run's tables
    if args.tables:
        found = Path(args.run) / "results.json"
        try:
            print(tables(json.loads(found.read_text())))
        except (OSError, json.JSONDecodeError, KeyError) as error:
            print(f"ratio_margin: cannot read {found}: {error}", file=sys.stderr)
            return 1
        return 0

    # Check options and extracted cell
    if args.samples < 20:
        parser.error("take at least 20 mismatch samples")
    if args.write and args.only:
        parser.error("--write needs every sweep")
    if not EXTRACTED.is_file():
        print(f"ratio_margin: {EXTRACTED.relative_to(ROOT)} is missing; run make first", file=sys.stderr)
        return 1

    runner = Runner(args.run, args.jobs)
    study = Study(runner, args.samples)
    sweeps = [sweep for sweep in SWEEPS if args.only is None or sweep.key in args.only]
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=args.jobs * 2) as pool:
            # Sweep every point
            started = time.monotonic()
            say(f"sweeping {len(sweeps)} fights at {', '.join(COLD_POINTS)}")
            futures = {(sweep.key, point): pool.submit(study.sweep_point, sweep, point)
                       for sweep in sweeps for point in COLD_POINTS}
            for sweep in sweeps:
                points = {point: futures[(sweep.key, point)].result() for point in COLD_POINTS}
                worst = max(COLD_POINTS, key=lambda point: points[point]["rule"])
                results[sweep.key] = {"points": points, "point": worst, "boundary": points[worst]["rule"],
                                      "write": sweep.write}
            say(f"sweeps done in {time.monotonic() - started:.0f} s, {runner.count} runs")

            # Sample mismatch at worst points
            for sweep in sweeps:
                result = results[sweep.key]
                started = time.monotonic()
                say(f"mismatch for {sweep.key} at {result['point']}, {args.samples} samples")
                result["mismatch"] = study.mismatch(sweep, result["point"], result["points"][result["point"]], pool)
                result["samples"] = args.samples
                result["margin"] = math.ceil(result["mismatch"]["covered"] * 100) / 100
                say(f"mismatch for {sweep.key} done in {time.monotonic() - started:.0f} s, {runner.count} runs")
                if result["margin"] <= result["boundary"]:
                    raise StudyError(f"{sweep.key}: margin {result['margin']} is not above the boundary "
                                     f"{result['boundary']:.3f}")
    except StudyError as error:
        print(f"ratio_margin: {error}", file=sys.stderr)
        return 1

    # Report and write the margins
    for sweep in sweeps:
        summary(sweep, results[sweep.key])
    Path(args.run).mkdir(parents=True, exist_ok=True)
    (Path(args.run) / "results.json").write_text(json.dumps(results, indent=1))
    print(f"\n{runner.count} ngspice runs; results in {Path(args.run) / 'results.json'}")
    if args.write:
        MARGINS.write_text(margins_text(results))
        print(f"wrote {MARGINS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
