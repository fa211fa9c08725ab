# Margins and tables

from . import COLD_POINTS
from .sweeps import SWEEPS, Keeper

COMMAND = "python benches/studies/ratio_margin.py"


def margins_text(results):
    lines = ["# Ratio rule margins, one for each fight type and write direction",
             f"# Written from the ratio margin study by {COMMAND} --write; see the user guide page Ratio margin study.",
             "# margin: the ratio below which the rule fires. boundary: the rule's ratio at the largest nominal",
             "# failing design, found at point. samples: mismatch samples at that point.", ""]
    tables = {}
    for sweep in SWEEPS:
        tables.setdefault(sweep.table(), []).append(dict(results[sweep.key], key=sweep.key))
    for table, entries in tables.items():
        binding = max(entries, key=lambda entry: entry["margin"])
        lines += [f"[{table}]", f"margin = {binding['margin']:.2f}", f"boundary = {binding['boundary']:.3f}",
                  f'point = "{binding["point"]}"', f"samples = {binding['samples']}",
                  f'run = "{COMMAND} --write"']
        if len(entries) > 1:
            others = ", ".join(f"{entry['key']} {entry['margin']:.2f}" for entry in entries)
            lines.insert(-6, f"# The {binding['key']} sweep sets the margin ({others}).")
        lines.append("")
    return "\n".join(lines)


def summary(sweep, result):
    # Print boundaries and grid
    print(f"\n{sweep.key}: {sweep.swept}, {sweep.table()} ({sweep.write} write)")
    print("  point    fails at  passes at  model ratio  rule ratio")
    for point in COLD_POINTS:
        entry = result["points"][point]
        print(f"  {point:8} {entry['failing']:8.4f}  {entry['passing']:9.4f}  {entry['model']:11.3f}  "
              f"{entry['rule']:10.3f}")
    print("  size     point    verdict  model  ngspice  error %")
    for point in COLD_POINTS:
        for item in result["points"][point]["grid"]:
            error = 100 * (item["model"] / item["ngspice"] - 1)
            print(f"  {item['value']:7.3f}  {point:8} {'pass' if item['passes'] else 'fail':7}  "
                  f"{item['model']:6.3f}  {item['ngspice']:7.3f}  {error:7.1f}")

    # Print spread and margin
    spread = result["mismatch"]
    print(f"  mismatch at {spread['point']}, {len(spread['ratios'])} samples: failing size "
          f"{min(spread['failing']):.4f} to {max(spread['failing']):.4f} um, rule ratio mean {spread['mean']:.3f}, "
          f"sigma {spread['sigma']:.4f}, worst {spread['worst']:.3f}, "
          f"mean + 3 sigma {spread['mean'] + 3 * spread['sigma']:.3f}")
    print(f"  boundary {result['boundary']:.3f} at {result['point']}, margin {result['margin']:.2f}", flush=True)


def tables(results):
    """The study page's tables in reStructuredText, from a results file."""
    names = {sweep.key: sweep for sweep in SWEEPS}
    suffix = {"set": "set", "reset": "reset", "flip": "", "rise": "", "fall": ""}

    # List the boundaries
    lines = [".. list-table:: Failure boundaries at each cold point", "   :header-rows: 1", "",
             "   * - Fight", "     - Point", "     - Fails at (um)", "     - Ratio at the point", "     - Rule ratio"]
    for key, result in results.items():
        sweep = names[key]
        title = sweep.table() + (f", {suffix[sweep.write]}" if suffix[sweep.write] else "") + \
            (f" ({sweep.swept})" if isinstance(sweep, Keeper) else "")
        for point in COLD_POINTS:
            entry = result["points"][point]
            worst = " (worst)" if point == result["point"] else ""
            lines += [f"   * - {title}", f"     - {point}{worst}", f"     - {entry['failing']:.3f}",
                      f"     - {entry['model']:.3f}", f"     - {entry['rule']:.3f}"]

    # List the mismatch spreads
    lines += ["", ".. list-table:: Mismatch at the worst point, 30 samples each", "   :header-rows: 1", "",
              "   * - Fight", "     - Point", "     - Failing sizes (um)", "     - Mean ratio", "     - Sigma",
              "     - Worst sample", "     - Mean + 3 sigma"]
    for key, result in results.items():
        spread = result["mismatch"]
        lines += [f"   * - {key}", f"     - {spread['point']}",
                  f"     - {min(spread['failing']):.3f} to {max(spread['failing']):.3f}",
                  f"     - {spread['mean']:.3f}", f"     - {spread['sigma']:.3f}", f"     - {spread['worst']:.3f}",
                  f"     - {spread['mean'] + 3 * spread['sigma']:.3f}"]

    # Compare model with ngspice
    for key, result in results.items():
        sweep = names[key]
        lines += ["", f".. csv-table:: {key}, {sweep.swept}",
                  '   :header: "size (um)", ' + ", ".join(f'"{point[:2]} model", "{point[:2]} ngspice", '
                                                        f'"{point[:2]} error %"' for point in COLD_POINTS), ""]
        grids = [result["points"][point]["grid"] for point in COLD_POINTS]
        for items in zip(*grids):
            cells = [f"{items[0]['value']:g}"]
            for item in items:
                error = 100 * (item["model"] / item["ngspice"] - 1)
                cells += [f"{item['model']:.3f}", f"{item['ngspice']:.3f}", f"{error:+.0f}"]
            lines.append("   " + ", ".join(cells))
    return "\n".join(lines)
