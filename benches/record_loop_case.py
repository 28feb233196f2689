import json
import re
import sys
from pathlib import Path

import numpy as np

RUN = Path("build/signoff/bamspreadclock.sim.loop/spec/loop/tt")
OUTPUT = Path("tests/cases/loop_run_tt.json")


def main(run=RUN, output=OUTPUT):
    """Writes the phase errors, mod bits and start of a transistor loop run as a test case."""
    pairs = np.loadtxt(run / "loop" / "phase_error.txt", ndmin=2)
    bits = np.loadtxt(run / "loop" / "mod_bits.txt", dtype=int)
    start = re.search(r"^start: band (\d+), vctrl (\S+) V", (run / "command.log").read_text(),
                      re.MULTILINE)
    if start is None or pairs.shape[1] != 2:
        raise SystemExit(f"{run} holds no finished loop run")
    case = {"source": "benches/record_loop_case.py from signoff sim signoff/bamspreadclock.toml "
                      "loop --corner tt, schematic",
            "band": int(start.group(1)), "vctrl": float(start.group(2)),
            "start_error": float(pairs[0, 1]), "t": pairs[:, 0].tolist(),
            "error": pairs[:, 1].tolist(), "mod_bits": bits.tolist()}
    output.write_text(json.dumps(case) + "\n")
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:]])
