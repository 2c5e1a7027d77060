"""Link model command line."""
import argparse
import sys

from model import link


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    pda = commands.add_parser("pda", help="peak distortion D of the RC pulse (1/C) e^(-t/RC)")
    pda.add_argument("--rc", nargs=2, type=float, required=True, metavar=("R", "C"), help="ohm and farad")
    pda.add_argument("--bit-rate", type=float, required=True, help="bit/s")
    noise = commands.add_parser("noise", help="noise variance at an SNR")
    noise.add_argument("--snr-db", type=float, required=True)
    noise.add_argument("--signal-power", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        if args.command == "pda":
            resistance, capacitance = args.rc
            print(f"D = {link.rc_distortion(resistance, capacitance, args.bit_rate):.6g}")
        else:
            print(f"variance = {link.noise_variance(args.snr_db, args.signal_power):.6g}")
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
