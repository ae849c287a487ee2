"""The model's bitstream as 0/1 characters, one clock a line, for the decimator's testbench."""

import argparse

import numpy

from model import loop

RECORD = 65536


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--clocks", type=int, default=8192)
    parser.add_argument("--amplitude", type=float, default=10 ** (-3 / 20), help="of full scale")
    parser.add_argument("--bin", type=int, default=13, help="tone bin of a 65,536-clock record")
    parser.add_argument("--dc", type=float, default=0.0, help="added input, of full scale")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    x = loop.sine(arguments.amplitude, arguments.bin, arguments.clocks, RECORD) + arguments.dc
    stream = loop.modulate(x, seed=arguments.seed)
    with open(arguments.out, "w") as handle:
        handle.write("".join("1\n" if v > 0 else "0\n" for v in stream))


if __name__ == "__main__":
    main()
