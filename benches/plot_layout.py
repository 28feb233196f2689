import sys
from pathlib import Path

from PIL import Image

import flow

PICTURE = "final_routing.webp.png"
SIZE = 400
COLOURS = 32


def main(folder=Path("build/flow"), output=Path("doc/plots/logic_layout.png")):
    picture = folder / "reports" / flow.STAGE / PICTURE
    if not picture.is_file():
        print(f"no routed layout picture at {picture}", file=sys.stderr)
        return 1

    # The flow's own picture, shrunk and reduced to a palette to stay small
    layout = Image.open(picture).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
    layout.quantize(COLOURS).save(output, optimize=True)
    print(f"wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(*[Path(argument) for argument in sys.argv[1:]]))
