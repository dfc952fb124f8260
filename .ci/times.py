"""Where the time of a sign-off run went: each bench folder's span, longest first"""

import sys
from pathlib import Path


def span(folder):
    """Seconds from the first file written in a run folder to the last."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return (max(stamps) - min(stamps)) if stamps else 0.0


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/tafnotch")
    spec = run / "spec"
    if not spec.is_dir():
        print(f"times: no run folders in {spec}")
        return 1
    spans = {}
    for folder in spec.glob("*/*"):
        if folder.is_dir():
            bench, corner = folder.parent.name, folder.name
            total, count = spans.get(bench, (0.0, 0))
            spans[bench] = (total + span(folder), count + 1)
    print(f"time by bench in {spec} (core-seconds over all corners and samples):")
    for bench, (total, count) in sorted(spans.items(), key=lambda item: -item[1][0]):
        print(f"  {bench:12s} {total:8.0f} s in {count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
