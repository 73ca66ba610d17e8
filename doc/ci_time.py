import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    files = [p for p in folder.iterdir() if p.is_file()]
    start = min(p.stat().st_mtime for p in files if p.suffix in (".sp", ".cmd"))
    end = max(p.stat().st_mtime for p in files)
    return end - start


def main(roots):
    # RUN FOLDERS
    # A simulation run's folder holds its deck's log (run.log) or its command's (command.log), and
    # the command's files; a fault's own run.log sits above its runs and is not one.
    totals = defaultdict(lambda: [0, 0.0])
    for root in map(Path, roots):
        if not root.is_dir():
            raise SystemExit(f"ci_time: no folder {root}")
        logs = [*root.rglob("run.log"), *root.rglob("command.log")]
        for log in logs:
            if (log.parent / "run").is_dir():
                continue
            seconds = run_seconds(log.parent)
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
