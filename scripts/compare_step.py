"""Time step and solver of a bench: its deck as signoff runs it at tt, against a
ten times smaller TMAX with the default solver (also at the project's
tolerances where the deck sets its own), the other solver at the deck's TMAX
and, for the write bench, a fixed 5 ps step."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotka_sizer import measure, ngspice  # noqa: E402

CONFIG = "signoff/microstore.toml"
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?\s*$", re.IGNORECASE)


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "run.sp").write_text(deck)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = ngspice.error_lines(output.splitlines())
    if errors or result.returncode != 0:
        raise SystemExit(f"{folder.name}: ngspice failed: {errors[:1] or result.returncode}")
    return seconds, measure.parse_figures(output)


def variants(deck, fixed):
    lines = deck.splitlines()
    index = next((number for number, line in enumerate(lines) if TRAN.match(line.strip())), None)
    if index is None:
        raise SystemExit("the deck has no tran line")
    step, stop, _, tmax = TRAN.match(lines[index].strip()).groups()
    if tmax is None:
        raise SystemExit(f"the deck gives no TMAX: {lines[index].strip()}")

    def with_tran(text):
        return "\n".join(lines[:index] + [text] + lines[index + 1:]) + "\n"

    def with_klu():
        control = next(number for number, line in enumerate(lines) if line.strip().lower() == ".control")
        return "\n".join(lines[:control] + [".options klu"] + lines[control:]) + "\n"

    def default_solver(text):
        return re.sub(r"^(\.options\b.*?)\s+klu\b", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)

    def project_tolerances(text):
        for _ in range(2):
            text = re.sub(r"^(\.options\b.*?)\s+(?:reltol|trtol)=\S+", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)
        return re.sub(r"^\.options\s*\n", "", text, flags=re.IGNORECASE | re.MULTILINE)

    small = f"{float(ngspice_value(tmax)) / 10:g}"
    found = {"deck": deck, "tmax/10": default_solver(with_tran(f"tran {step} {stop} 0 {small}"))}
    # A deck that sets its own tolerances is also held against the project's.
    if project_tolerances(deck) != deck:
        found["tmax/10, project tolerances"] = project_tolerances(found["tmax/10"])
    if default_solver(deck) != deck:
        found["default solver"] = default_solver(deck)
    else:
        found["klu"] = with_klu()
    if fixed:
        found["fixed 5 ps"] = with_tran(f"tran 5p {stop}")
    return found


def ngspice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"cannot read {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--schematic", action="store_true", help="the rendered schematics, not the extraction")
    parser.add_argument("--fixed", action="store_true", help="also a fixed 5 ps step")
    parser.add_argument("--figures", default="", help="figures to tabulate, comma separated (default: all)")
    args = parser.parse_args()

    command = ["signoff", "sim", CONFIG, args.bench, "--corner", "tt", "--samples", "0"] + (["--schematic"] if args.schematic else [])
    # signoff sim exits non-zero when a row is missed; only its deck is needed here
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    source = ROOT / "build" / "signoff" / f"microstore.sim.{args.bench}" / "spec" / args.bench / "tt"
    if not (source / "run.sp").is_file():
        raise SystemExit(f"signoff sim left no deck in {source}: {finished.stdout[-500:]}{finished.stderr[-500:]}")
    deck = (source / "run.sp").read_text()
    folder = ROOT / "build" / "step" / args.bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("cells.spice",):
        shutil.copy(source / name, folder / name)

    jobs = variants(deck, args.fixed)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {}
        for name, text in jobs.items():
            where = folder / name.replace(" ", "_").replace("/", "_")
            where.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / "cells.spice", where / "cells.spice")
            futures[name] = pool.submit(run, where, text)
        results = {name: future.result() for name, future in futures.items()}

    reference = results["tmax/10"][1]
    names = [name for name in args.figures.split(",") if name] or sorted(reference)
    print(f"{args.bench} at tt, {'schematic' if args.schematic else 'extracted'}, run {time.strftime('%Y-%m-%d %H:%M')}")
    print("| variant | s | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for name, (seconds, figures) in results.items():
        cells = [f"{figures[key]:.6g}" if key in figures else "none" for key in names]
        print(f"| {name} | {seconds:.1f} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
