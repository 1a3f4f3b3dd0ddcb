#!/usr/bin/env python3
# Writes doc/crossings.md from the runs of bench/crossings in build/crossings. Every verdict is the one
# that signoff sim wrote in the run's spec/table.md; this script only gathers them.
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "crossings"

# BENCHES, IN THE ORDER OF THE DOCUMENT
BENCHES = [
    ("vco", "bench/crossings.toml", "vco, coil, vcobuf, prescaler, counters (bank coverage and division at the bank ends)"),
    ("divider", "bench/crossings.toml", "vcobuf, prescaler, counters, qdiv (division and prescaler clock)"),
    ("model", "bench/crossings.toml", "bias, pfd, cp, lpf, vco (block runs and the loop model)"),
    ("quad", "bench/crossings.toml", "vco, vcobuf, qdiv and lanebuf extracted, monitor (lane quadrature and duty, no mismatch)"),
    ("start", "bench/crossings.toml", "vco, vcobuf, qdiv and lanebuf extracted, monitor (clock path started from rest, twice)"),
    ("gating", "bench/crossings.toml", "bias, pfd, cp, lpf (pump stopped by EN, then by HOLD, then running)"),
    ("monitor", "bench/crossings.toml", "monitor"),
    ("refdiv", "bench/crossings.toml", "refdiv"),
    ("clkpath", "bench/crossings_clkgen.toml", "qdiv and lanebuf, extracted"),
]


def load(path, seen=None):
    """Corners and rows of a configuration with everything it includes."""
    seen = seen if seen is not None else set()
    path = (ROOT / path).resolve()
    if path in seen:
        return [], []
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load(name, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def figures(command_log):
    """Every 'name = number' line of a bench, in order, with repeats."""
    found = []
    if command_log.is_file():
        for line in command_log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                found.append((match.group(1), match.group(2)))
    return found


def table(path):
    """Rows of signoff's spec/table.md, by their first column."""
    rows = {}
    if path.is_file():
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8:
                rows[cells[0]] = dict(zip(["limit", "worst", "unit", "where", "least", "greatest", "status"],
                                          cells[1:]))
    return rows


def netlists(path):
    kinds = set()
    if path.is_file():
        with open(path) as handle:
            kinds = {row["netlist"] for row in csv.DictReader(handle)}
    return kinds


def cpu_minutes(folder):
    """CPU minutes of the ngspice runs of a bench (sum and longest), from their cpu.txt files."""
    total = longest = 0.0
    count = 0
    for path in folder.glob("*/cpu.txt"):
        words = path.read_text().split()
        if len(words) < 2:
            continue
        user, system = words[:2]
        minutes = (float(user) + float(system)) / 60
        total += minutes
        longest = max(longest, minutes)
        count += 1
    return total, longest, count


def short(value):
    try:
        number = float(value)
    except ValueError:
        return value
    if number == int(number) and abs(number) < 1e6:
        return str(int(number))
    return f"{number:.4g}"


class Run:
    def __init__(self, corner, bench):
        self.corner, self.bench = corner, bench
        self.out = STORE / corner / bench
        self.folder = self.out / "spec" / bench / corner
        status = STORE / corner / f"{bench}.status"
        self.status = status.read_text().strip() if status.is_file() else None
        self.log = STORE / corner / f"{bench}.log"
        self.figures = figures(self.folder / "command.log")
        self.rows = table(self.out / "spec" / "table.md")
        self.netlists = netlists(self.out / "spec" / "values.csv")
        self.ngspice, self.longest, self.runs = cpu_minutes(self.folder)
        cpu = STORE / corner / f"{bench}.cpu"
        self.cpu = None
        if cpu.is_file():
            numbers = re.findall(r"[\d.]+", cpu.read_text())
            if len(numbers) >= 2:
                self.cpu = (float(numbers[-2]) + float(numbers[-1])) / 60
        self.error = ""
        if self.log.is_file():
            for line in self.log.read_text().splitlines():
                match = re.search(r"exited with \d+: (.*?); see ", line)
                if match:
                    self.error = match.group(1)
                    break

    def ran(self):
        return self.status is not None

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]

    def folder_text(self):
        return str(self.folder.relative_to(ROOT))


def main():
    corner_list, _ = load("bench/crossings_corners.toml")
    crossings = [corner["name"] for corner in corner_list]
    rows_of = {bench: load(config)[1] for bench, config, _ in BENCHES}
    runs = {(corner, bench): Run(corner, bench) for corner in crossings for bench, _, _ in BENCHES}
    out = []
    write = out.append

    # SUMMARY
    ran = [run for run in runs.values() if run.ran()]
    ngspice_total = sum(run.ngspice for run in ran)
    job_total = sum(run.cpu for run in ran if run.cpu is not None)
    untimed = [run for run in ran if run.cpu is None]
    write("<!-- Generated by make crossings (bench/crossings_report.py) from the runs in build/crossings. "
          "Do not edit. -->")
    write("# Crossings of the specification's ranges")
    write("")
    write(f"The shortest bench of each block was run once at each of the four crossings of the supply, "
          f"temperature, process and passive ranges below, outside CI, through `signoff sim` with the corners "
          f"of bench/crossings_corners.toml. {len(ran)} of {len(runs)} bench runs were made, and their ngspice "
          f"runs took {ngspice_total:.1f} CPU minutes. Every verdict below is the one that signoff wrote for the "
          f"run. qdiv and lanebuf are simulated from their extracted layouts in every "
          f"bench that holds them, and the other blocks from their schematics. The settle, cycles, drift and logic benches were not run "
          f"at the crossings.")
    write("")
    write("| Crossing | Process | Supply | Temperature | Resistors and capacitors |")
    write("|---|---|---|---|---|")
    for corner in corner_list:
        write(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
              f"{corner.get('res', 'typical')} |")
    write("")

    # VERDICTS
    write("## Rows")
    write("")
    write("The table holds every row of the specification, and every own row, whose figure a bench here prints. A row marked "
          "stretch gates nothing. The rows with mismatch samples hold the typical corner, so the crossings "
          "run without samples.")
    write("")
    write("| Bench | Row | Figure | Limit | " + " | ".join(crossings) + " |")
    write("|---|---|---|---|" + "---|" * len(crossings))
    misses = []
    for bench, _, _ in BENCHES:
        for row in rows_of[bench]:
            if row["figure"].split(".")[0] != bench:
                continue
            key = row.get("about", row["name"])
            cells, limit = [], ""
            for corner in crossings:
                run = runs[(corner, bench)]
                entry = run.rows.get(key)
                if not run.ran():
                    cells.append("not run")
                    continue
                if entry is None:
                    cells.append("mismatch row, not run" if "samples" in row else "no verdict")
                    continue
                limit = entry["limit"]
                worst = f"{short(entry['worst'])} {entry['unit']}".strip() if entry["worst"] else "no figure"
                verdict = entry["status"].split(" on the ")[0]
                stretch = "stretch" in entry["status"]
                cells.append(f"{worst}, {verdict}" + (" (stretch)" if stretch and "(stretch)" not in verdict else ""))
                if not verdict.startswith("met") and not stretch:
                    misses.append((corner, bench, row["name"], worst, entry["limit"], verdict, run))
            if not limit:
                parts = []
                if "min" in row:
                    parts.append(f"at least {short(row['min'])}")
                if "max" in row:
                    parts.append(f"at most {short(row['max'])}")
                limit = ", ".join(parts)
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            write(f"| {bench} | {name} | {row['figure']} | {limit} | " + " | ".join(cells) + " |")
    write("")

    write("## Misses")
    write("")
    missed = [miss for miss in misses if not miss[5].startswith("not measured")]
    stopped = [miss for miss in misses if miss[5].startswith("not measured") and miss[6].error]
    absent = [miss for miss in misses if miss[5].startswith("not measured") and not miss[6].error]
    if missed:
        write("Rows missed at a crossing:")
        write("")
        for corner, bench, name, worst, limit, _, run in missed:
            write(f"- {name} at {corner}: {worst} against {limit} ({run.folder_text()}).")
        write("")
    if stopped:
        write("Benches that stopped, which leaves their rows without a figure:")
        write("")
        for run in dict.fromkeys(miss[6] for miss in stopped):
            names = ", ".join(miss[2] for miss in stopped if miss[6] is run)
            write(f"- {run.bench} at {run.corner} stopped with `{run.error}` ({run.folder_text()}). "
                  f"Rows: {names}.")
        write("")
    if absent:
        names = sorted({miss[2] for miss in absent})
        write(f"Rows whose figure the bench does not print at any corner yet: {', '.join(names)}.")
        write("")
    if not misses:
        write("No binding row is missed at any crossing.")
        write("")

    # NOTES
    # What the waveforms of the failing runs show is kept in a written file, so that a new run of the
    # generator keeps it.
    notes = ROOT / "bench" / "crossings_notes.md"
    if notes.is_file():
        write(notes.read_text().rstrip())
        write("")

    # FIGURES
    write("## Figures")
    write("")
    write("Every figure that each bench printed, in its order, at each crossing. Where a bench prints a name "
          "twice (once for each of its runs), both values are given. The last column names the rows that "
          "judge a figure.")
    for bench, _, blocks in BENCHES:
        judged = {}
        for row in rows_of[bench]:
            head, _, figure = row["figure"].partition(".")
            if head == bench:
                judged.setdefault(figure, []).append(row["name"])
        names = []
        for corner in crossings:
            for name, _ in runs[(corner, bench)].figures:
                if name not in names:
                    names.append(name)
        write("")
        write(f"### {bench}")
        write("")
        write(f"Blocks: {blocks}.")
        write("")
        write("| Figure | " + " | ".join(crossings) + " | Rows |")
        write("|---|" + "---|" * len(crossings) + "---|")
        for name in names:
            cells = []
            for corner in crossings:
                run = runs[(corner, bench)]
                values = run.values(name)
                cells.append(", ".join(short(value) for value in values) if values else
                             ("not run" if not run.ran() else "not printed"))
            write(f"| {name} | " + " | ".join(cells) + f" | {', '.join(judged.get(name, []))} |")
        if not names:
            write("| (no figure) | " + " | ".join("none" for _ in crossings) + " | |")

    # RUNS
    write("")
    write("## Runs")
    write("")
    write("The run folder of each bench, the exit status of `signoff sim` (non-zero when a row is missed or a run "
          "fails), and its CPU time: the ngspice runs that the bench timed, with the longest, and the whole "
          "command where it was timed.")
    write("")
    write("| Crossing | Bench | Run folder | Netlist judged | Exit | ngspice CPU min | Longest run | Whole command |")
    write("|---|---|---|---|---|---|---|---|")
    for corner in crossings:
        for bench, _, _ in BENCHES:
            run = runs[(corner, bench)]
            if not run.ran():
                write(f"| {corner} | {bench} | not run | | | | | |")
                continue
            whole = f"{run.cpu:.1f}" if run.cpu is not None else "not timed"
            kinds = ", ".join(sorted(run.netlists)) or "none"
            write(f"| {corner} | {bench} | {run.folder_text()} | {kinds} | {run.status} | {run.ngspice:.1f} | "
                  f"{run.longest:.1f} | {whole} |")
    write("")
    whole = f"{job_total:.1f} CPU minutes for the {len(ran) - len(untimed)} timed commands"
    write(f"In all, the ngspice runs took {ngspice_total:.1f} CPU minutes and the whole commands {whole}.")

    print("\n".join(out))
    return 0 if len(ran) == len(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
