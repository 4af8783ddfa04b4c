"""Shared parts of the records outside CI: decks run by signoff sim beside the macro's own benches, and the
figures their runs print."""

import argparse
import pathlib
import posixpath
import re
import resource
import subprocess
import textwrap

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/pegrise.toml"
RETENTION_DECK = ROOT / "benches/retention.sp"
# The records keep the solver their published runs used, Sparse 1.3 without bypass: the CI decks' KLU
# stalled the free-rail transient at -40 C (design failures, KLU noise in the power-down benches), and
# the deep sweep has not been run with it.
RECORD_SOLVER = ("* KLU, and bypass of devices whose terminals have not moved (bench notes, Cost)\n"
                 ".option method=gear gmin=1e-15 rshunt=1e+15 klu bypass=1\n",
                 "* the default solver without bypass, which the record's published runs used\n"
                 ".option method=gear gmin=1e-15 rshunt=1e+15\n")


def retention_deck():
    """The retention bench's deck as the records run it, with the solver of their published runs."""
    return variant(RETENTION_DECK.read_text(), replace=[RECORD_SOLVER])


def parser(description, name, corners):
    """Command-line options shared by the records: the work folder, the document written and the corners."""
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--work", default=f"build/{name}", help="folder for decks and runs")
    options.add_argument("--doc", default=f"doc/{name}.rst")
    options.add_argument("--corners", default=",".join(corners))
    options.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side, about 4 GB each")
    return options


def document(title, paragraphs, header, rows, closing=()):
    """A reStructuredText page: the title, paragraphs wrapped, a list-table of rows (lists of cell texts) under
    the header, and closing paragraphs."""
    lines = [title, "=" * len(title), ""]
    for paragraph in paragraphs:
        lines += [*textwrap.wrap(paragraph, 104), ""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    for paragraph in closing:
        lines += ["", *textwrap.wrap(paragraph, 104)]
    return "\n".join(lines) + "\n"


def listed(names):
    """Names joined by commas, the last by "and"."""
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def moved_includes(deck, depth):
    """A deck of benches/ moved depth folders under the project's root, every relative include made to reach the
    same file from there."""

    def moved(match):
        if match[2].startswith(("/", "$")):
            return match[0]
        return match[1] + "../" * depth + posixpath.normpath(posixpath.join("benches", match[2]))

    return re.sub(r"(?m)^(\s*\.include\s+)(\S+)", moved, deck)


def moved_deck(deck, folder):
    """A deck written for benches/, with its includes made to reach their files from folder."""
    return moved_includes(deck, len(pathlib.Path(folder).parts))


def variant(deck, settings=(), replace=()):
    """A copy of a deck with control settings (lines 'set NAME = VALUE') given new values and other text
    replaced, each found exactly once."""
    for name, value in dict(settings).items():
        line = re.compile(rf"(?m)^(\s*set {name} = )\S+$")
        if len(line.findall(deck)) != 1:
            raise ValueError(f"the deck has {len(line.findall(deck))} settings of {name}, where one is expected")
        deck = line.sub(lambda match: match[1] + str(value), deck)
    for old, new in replace:
        if deck.count(old) != 1:
            raise ValueError(f"the deck has {deck.count(old)} of '{old}', where one is expected")
        deck = deck.replace(old, new)
    return deck


def settings(deck):
    """The control settings (lines 'set NAME = VALUE') of a deck, each value as text."""
    return dict(re.findall(r"(?m)^\s*set (\w+) = (\S+)$", deck))


def write_benches(folder, name, decks, minutes=10):
    """Decks (bench name to deck text) under folder, relative to the project's root, and a configuration
    folder/NAME.toml that includes the macro's and adds them as benches."""
    folder = pathlib.Path(folder)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    config = [f'include = "{CONFIG}"', ""]
    for bench, deck in decks.items():
        path = folder / f"{bench}.sp"
        (ROOT / path).write_text(moved_deck(deck, folder))
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{path.as_posix()}"', f"minutes = {minutes}", ""]
    path = folder / f"{name}.toml"
    (ROOT / path).write_text("\n".join(config))
    return path


def printed_figures(log):
    """The 'name = number' lines of a run log, the last of each name."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise ValueError(f"no run log {log}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text()):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"{log}: unreadable figure {name} = {value}") from error
    return figures


def required(figures, names, where):
    """The named figures, every one of them present."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run_conditions(folder):
    """Corner, supply and temperature from the first line of the deck signoff ran."""
    deck = pathlib.Path(folder) / "run.sp"
    first = deck.read_text().split("\n", 1)[0] if deck.is_file() else ""
    found = re.match(r"\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C", first)
    if not found:
        raise ValueError(f"no corner on the first line of {deck}")
    corner, vdd, temp = found.groups()
    return f"{corner}, {float(vdd):g} V, {float(temp):g} C"


def run_folders(out, bench, corner, samples=0):
    """signoff's run folders of one bench at one corner, the nominal run or each sample in seed order."""
    spec = ROOT / out / "spec" / bench
    if not samples:
        return [spec / corner]
    return [spec / f"{corner}_sample_{seed}" for seed in range(1, samples + 1)]


def simulate(config, benches, corners, out, jobs=1, samples=0):
    """Run the benches by signoff sim at the corners and return the CPU seconds its runs took. A run that
    fails, or a run folder left without its log, raises RuntimeError."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{', '.join(benches)} at {', '.join(corners)}: {cpu:.0f} CPU s, peak {after.ru_maxrss / 1e6:.2f} GB")
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    for bench in benches:
        for corner in corners:
            for folder in run_folders(out, bench, corner, samples):
                if not (folder / "run.log").is_file():
                    raise RuntimeError(f"{' '.join(command)} left no run log in {folder}")
    return cpu


def run_one_bench(options, bench, deck, result, minutes):
    """Write one deck as a bench, run it at the options' corners and read each corner's figures through result;
    returns (corner conditions, result) pairs and the CPU minutes of the runs."""
    corners = options.corners.split(",")
    work = pathlib.Path(options.work)
    config = write_benches(work, bench, {bench: deck}, minutes=minutes)
    runs = work / "signoff"
    cpu = simulate(config, [bench], corners, runs, options.jobs)
    results = []
    for corner in corners:
        folder = run_folders(runs, bench, corner)[0]
        results.append((run_conditions(folder), result(printed_figures(folder / "run.log"), str(folder))))
    return results, cpu / 60
