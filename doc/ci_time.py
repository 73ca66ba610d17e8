import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    files = [p for p in folder.rglob("*") if p.is_file()]
    deck = [p for p in files if p.suffix == ".sp" or p.name == "run.log.cmd"]
    if not deck:
        return None
    start = min(p.stat().st_mtime for p in deck)
    end = max(p.stat().st_mtime for p in files)
    return end - start


def main(roots):
    # RUN FOLDERS
    # A run folder holds run.log; faults and configurations keep their own trees.
    totals = defaultdict(lambda: [0, 0.0])
    for root in map(Path, roots):
        if not root.is_dir():
            raise SystemExit(f"ci_time: no folder {root}")
        for log in root.rglob("run.log"):
            seconds = run_seconds(log.parent)
            if seconds is None:
                continue
            rel = log.parent.relative_to(root).parts
            group = "/".join(rel[:2]) if rel[0] != "spec" else rel[1]
            key = f"{root.name}: {group}"
            totals[key][0] += 1
            totals[key][1] += seconds
    if not totals:
        raise SystemExit("ci_time: no run folder found")

    # TABLE
    print("| configuration: bench | runs | seconds |")
    print("|---|---|---|")
    for key in sorted(totals, key=lambda k: -totals[k][1]):
        runs, seconds = totals[key]
        print(f"| {key} | {runs} | {seconds:,.0f} |")
    print(f"| all | {sum(v[0] for v in totals.values())} | {sum(v[1] for v in totals.values()):,.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff"])
