import json
import sys
from pathlib import Path

KEEP = ("source", "corner", "vdd", "band", "vctrl", "points", "fit", "drift", "start_error", "t",
        "error", "mod_bits")


def case_of(record, command):
    """The parts of a loop bench record that the comparison replays, with the command that made
    them."""
    missing = [key for key in KEEP if key not in record]
    if missing:
        raise SystemExit(f"the record lacks {', '.join(missing)}")
    case = {key: record[key] for key in KEEP}
    case["source"] = (f"{record['source']}; written to tests/cases by {command}")
    return case


def main(run, output):
    """Writes the loop bench record of one signoff sim run (its loop_record.json) as a test case."""
    record_path = Path(run) / "loop_record.json"
    if not record_path.is_file():
        raise SystemExit(f"{run} holds no loop_record.json, so no loop bench ran to its end there")
    command = f"python3 benches/record_loop_case.py {run} {output}"
    case = case_of(json.loads(record_path.read_text()), command)
    Path(output).write_text(json.dumps(case) + "\n")
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: record_loop_case.py RUN_FOLDER OUTPUT.json, the run folder being "
                         "build/.../spec/loop/CORNER of a signoff sim of the loop bench")
    main(sys.argv[1], sys.argv[2])
