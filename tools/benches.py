"""The benches of a sign-off configuration, and the table of their results.

    python3 tools/benches.py list CONFIG         names of the [[bench]] entries, one a line
    python3 tools/benches.py table CONFIG DIR    one table from DIR/BENCH.log and DIR/BENCH.rc

Each log is what 'signoff sim CONFIG BENCH --corner tt' printed, each .rc its exit status. The
table has a line 'bench [conditions]: figure = value' for each figure, says which rows
missed, and which bench failed (a run that gave no figures, or no log); the exit status is 1
if any bench failed, else 0. A missed row is a result, not a failure: signoff/pending lists it.
"""

import re
import sys
import tomllib
from pathlib import Path


def benches(config):
    path = Path(config)
    if not path.is_file():
        sys.exit(f"benches: {config} is missing: there is no configuration to take the benches from")
    with open(path, "rb") as stream:
        entries = tomllib.load(stream).get("bench", [])
    names = [entry.get("name") for entry in entries]
    if not names or not all(names):
        sys.exit(f"benches: {config} has no [[bench]] entries, or one without a name")
    return names


def table(config, folder):
    failed = []
    print(f"{'bench':<12} {'conditions':<24} figure = value")
    for name in benches(config):
        log, rc = Path(folder, f"{name}.log"), Path(folder, f"{name}.rc")
        if not log.is_file() or not rc.is_file():
            print(f"{name:<12} {'':<24} FAILED: not run (no {log} or {rc})")
            failed.append(name)
            continue
        status = rc.read_text().strip()
        shown, broken, missed = 0, 0, []
        # signoff sim prints 'BENCH CORNER [conditions]: name=value, name=value' for each run group,
        # or the run's fault in place of the figures
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"{re.escape(name)} (\S+(?: [^:]*)?): (.*)", line)
            if not match:
                continue
            pairs = [word.split("=", 1) for word in match[2].split(", ")]
            if all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
                for figure, value in pairs:
                    print(f"{name:<12} {match[1]:<24} {figure} = {value}")
                shown += 1
            else:
                print(f"{name:<12} {match[1]:<24} {match[2]}")
                broken += 1
        for line in log.read_text(errors="replace").splitlines():
            if row := re.fullmatch(r"row (\S+), ([^:]+): .*", line):
                print(f"{name:<12} {'':<24} row {row[1]}: {row[2]}")
                if row[2].startswith("not measured"):
                    broken += 1
                elif row[2].startswith("missed"):
                    missed.append(row[1])
        # A row that misses is a result (signoff/pending lists it); a run that gave no figures is a failure.
        if status != "0" and (broken or not missed):
            last = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-1:]
            print(f"{name:<12} {'':<24} FAILED: signoff sim exit status {status}; see {log}")
            if last and not shown:
                print(f"{name:<12} {'':<24} {last[0][:200]}")
            failed.append(name)
        elif not shown:
            print(f"{name:<12} {'':<24} FAILED: no figures in {log}")
            failed.append(name)
        elif status != "0":
            print(f"{name:<12} {'':<24} missed: {', '.join(missed)} (see signoff/pending)")
    if failed:
        print(f"{len(failed)} of {len(benches(config))} benches failed: {', '.join(failed)}")
    return int(bool(failed))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "list":
        print("\n".join(benches(sys.argv[2])))
    elif len(sys.argv) == 4 and sys.argv[1] == "table":
        sys.exit(table(sys.argv[2], sys.argv[3]))
    else:
        sys.exit(__doc__)
