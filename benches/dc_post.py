"""DC figures from the bits that the dc deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import bitstream  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: dc_post.py INPUT_V", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'bits.txt'}")
    try:
        bits = bitstream.read_bits(folder / "bits.txt")
    except bitstream.BitstreamError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    for name, value in bitstream.figures(bits, float(argv[1])).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
