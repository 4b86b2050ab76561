import json
import sys
from pathlib import Path

TARGET_RATIO = 1.3    # wall time over model load plus measured transients
THROWN_SHARE = 0.05   # of the analysis, spent in runs whose results are thrown away
TIMES = ("wall_s", "load_s", "measured_s", "coarse_s", "thrown_s")


class BenchError(Exception):
    """A jobs record that cannot be read."""


def read(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"jobs record {path} does not exist; run avers lib first")
    try:
        records = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"jobs record {path} is not JSON: {error}") from None
    if not isinstance(records, list) or not records:
        raise BenchError(f"jobs record {path} holds no job")
    for record in records:
        try:
            record["job"], dict(record["windows"])
            [float(record[key]) for key in ("wall_s", "measured_s", "coarse_s", "thrown_s")]
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"jobs record {path} has an entry without job, windows or one of "
                             f"wall_s, measured_s, coarse_s and thrown_s: {record}") from None
        if record["cached"]:
            raise BenchError(f"{record['job']} was served from the cache, so it has no timing; run with --no-cache")
        if record["load_s"] is None:
            raise BenchError(f"{record['job']} printed no model load time")
    return records


def ratio(record: dict) -> float:
    return record["wall_s"] / (record["load_s"] + record["measured_s"])


def thrown_share(records: list[dict]) -> float:
    """Analysis of rejected runs over all transient analysis, coarse runs included."""
    analysis = sum(record["measured_s"] + record["coarse_s"] + record["thrown_s"] for record in records)
    return sum(record["thrown_s"] for record in records) / analysis if analysis > 0 else 0.0


def table(records: list[dict]) -> str:
    rows = [("job", "wall s", "load s", "measured s", "coarse s", "thrown s", "coarse", "predicted", "fallback",
             "ratio")]
    for record in records:
        windows = record["windows"]
        rows.append((record["job"], *(f"{record[key]:.1f}" for key in TIMES),
                     *(str(windows.get(key, 0)) for key in ("coarse", "predicted", "fallback")), f"{ratio(record):.2f}"))
    total = {key: sum(record[key] for record in records) for key in TIMES}
    counts = {key: sum(record["windows"].get(key, 0) for record in records) for key in ("coarse", "predicted", "fallback")}
    rows.append(("total", *(f"{total[key]:.1f}" for key in TIMES), *(str(count) for count in counts.values()),
                 f"{total['wall_s'] / (total['load_s'] + total['measured_s']):.2f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(row, widths))) for row in rows]
    over = [record["job"] for record in records if ratio(record) > TARGET_RATIO]
    lines.append(f"jobs over the {TARGET_RATIO} ratio target: {', '.join(over) if over else 'none'}")
    share = thrown_share(records)
    verdict = "over" if share > THROWN_SHARE else "within"
    lines.append(f"analysis in runs thrown away: {total['thrown_s']:.1f} s, {share:.2%} of the transient analysis, "
                 f"{verdict} the {THROWN_SHARE:.0%} target; coarse runs that find a window: {total['coarse_s']:.1f} s")
    return "\n".join(lines)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python -m avers.bench build/lib/<corner>/jobs.json", file=sys.stderr)
        return 2
    try:
        print(table(read(Path(arguments[0]))))
    except BenchError as error:
        print(f"avers bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
