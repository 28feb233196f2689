import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import loop  # noqa: E402
import ngspice  # noqa: E402


HAND_GAIN = 248  # the cancel logic's gain word in hand runs, about N / (N + a) at 15.5


def netlists():
    """Every block netlist of spice/, the core among them, without the wire loads."""
    return sorted(path for path in (ngspice.ROOT / "spice").glob("*.sp")
                  if not path.name.startswith("wire_"))


def write(folder, corner, wire):
    """A folder from which every deck of benches/ runs by hand at one corner and wire load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    (folder / "corner.sp").write_text(ngspice.hand_header(corner, wire))

    # The kit's buffer netlist names its devices M and gives W, which the OSDI model rejects.
    buffer = folder / f"{cosim.BUFFER}.sp"
    buffer.write_text(cosim.kit_cell())
    (folder / "cells.sp").write_text("".join(f".include {path}\n" for path in netlists())
                                     + f".include {buffer}\n")

    # modulator.sp and cancel_logic.sp run these programs from the folder that ngspice is
    # started in
    cosim.compile_wrapper(folder, loop.RATIO, loop.FRACTION, loop.SPREAD)
    cosim.compile_wrapper(folder, loop.RATIO, loop.FRACTION, loop.SPREAD, cosim.CANCEL_PROGRAM,
                          gain=HAND_GAIN)
    return folder


def main():
    parser = argparse.ArgumentParser(description="Folder for running the bench decks by hand.")
    parser.add_argument("--corner", choices=ngspice.CORNER_NAMES, default="tt")
    parser.add_argument("--wire", default="1x")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    name = f"{arguments.corner}-{arguments.wire}"
    folder = arguments.folder or ngspice.ROOT / "build" / "hand" / name
    try:
        folder = write(folder, arguments.corner, arguments.wire)
    except (ngspice.SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print(f"cd {folder} && ngspice -b {ngspice.ROOT}/benches/DECK.sp", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
