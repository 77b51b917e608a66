import argparse
import csv
import sys
from pathlib import Path

SAMPLE_COLUMNS = ["code", "trim_margin_codes", "inaccuracy_c", "worst_error_at_c", "error_m40_c", "error_125_c"]


class RecordError(RuntimeError):
    pass


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def summaries(folder):
    """Each run's own summary under a sign-off output folder, by run folder name."""
    found = {path.parent.name: read_rows(path)[0] for path in sorted(Path(folder).rglob("model_summary.csv"))}
    if not found:
        raise RecordError(f"no model run under {folder}")
    return found


def samples(folder, expect):
    """One row a run, failed runs with their reason, and a row for every run that left no summary."""
    found = summaries(folder)
    rows = []
    for run, summary in found.items():
        status = summary.get("status", "")
        if status == "ok":
            rows.append([run, summary["seed"], status, *(summary[name] for name in SAMPLE_COLUMNS), ""])
        else:
            rows.append([run, "", status or "failed", *([""] * len(SAMPLE_COLUMNS)), summary.get("reason", "")])
    for index in range(len(found), expect):
        rows.append([f"missing_{index + 1}", "", "missing", *([""] * len(SAMPLE_COLUMNS)), "the run left no summary"])
    return ["run", "seed", "status", *SAMPLE_COLUMNS, "reason"], rows


def errors(folders):
    """Error against temperature of the nominal runs, a column a corner."""
    columns = {}
    for folder in folders:
        summary = summaries(folder)
        if len(summary) != 1:
            raise RecordError(f"{folder} holds {len(summary)} runs, not one")
        run, status = next(iter(summary.items()))
        paths = list(Path(folder).rglob("model_error.csv"))
        if status.get("status") != "ok" or len(paths) != 1:
            columns[run] = None
            continue
        columns[run] = {int(row["temp_c"]): row["error_c"] for row in read_rows(paths[0])}
    temps = sorted({temp for column in columns.values() if column for temp in column})
    if not temps:
        raise RecordError("no run gave an error against temperature")
    header = ["temp_c", *(f"error_{run}_c" for run in columns)]
    rows = [[temp, *((column.get(temp, "") if column else "failed") for column in columns.values())] for temp in temps]
    return header, rows


def envelope(folder):
    """Least and greatest error at each temperature over every run of a mismatch folder."""
    spread = {}
    paths = sorted(Path(folder).rglob("model_error.csv"))
    if not paths:
        raise RecordError(f"no error table under {folder}")
    for path in paths:
        for row in read_rows(path):
            spread.setdefault(int(row["temp_c"]), []).append(float(row["error_c"]))
    header = ["temp_c", "least_c", "greatest_c", "runs"]
    return header, [[temp, f"{min(values):.4f}", f"{max(values):.4f}", len(values)] for temp, values in sorted(spread.items())]


def transfer(folder):
    paths = list(Path(folder).rglob("model_transfer.csv"))
    if len(paths) != 1:
        raise RecordError(f"{folder} holds {len(paths)} trim transfers, not one")
    rows = read_rows(paths[0])
    return ["code", "reading_c"], [[row["code"], row["reading_c"]] for row in rows]


def write(path, target, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by make {target}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gather the model bench's runs into a record for the datasheet")
    parser.add_argument("kind", choices=["samples", "errors", "envelope", "transfer"])
    parser.add_argument("folders", nargs="+", help="signoff sim output folders")
    parser.add_argument("--target", required=True, help="the make target that writes the record")
    parser.add_argument("--out", required=True)
    parser.add_argument("--expect", type=int, default=0, help="runs that a samples record must hold")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "samples":
            if len(arguments.folders) != 1:
                raise RecordError("a samples record comes from one folder")
            header, rows = samples(arguments.folders[0], arguments.expect)
        elif arguments.kind == "errors":
            header, rows = errors(arguments.folders)
        elif arguments.kind == "envelope":
            header, rows = envelope(arguments.folders[0])
        else:
            header, rows = transfer(arguments.folders[0])
    except (OSError, KeyError, ValueError, RecordError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        write(arguments.out, arguments.target, ["status", "reason"], [["failed", str(error)]])
        return 1
    write(arguments.out, arguments.target, header, rows)
    failed = [row for row in rows if "failed" in row or "missing" in row]
    if failed:
        print(f"model_records: {len(failed)} runs failed or left no summary; they are recorded in {arguments.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
