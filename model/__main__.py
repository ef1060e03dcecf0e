"""Commands: python3 -m model transfer PARAMETERS.json, python3 -m model records ..."""

import argparse
import sys

from model import figures, records
from model.chain import Chain, ModelRangeError
from model.parameters import ParameterError, load
from trim import design

EXIT_FAILED = 1
EXIT_REFUSED = 2


def transfer(args):
    chain = Chain(load(args.parameters))
    v = figures.span_points_v(chain.parameters.v_g7_v, args.points)
    f = chain.frequency_hz(v, args.offset, args.gain)
    print("v_sg_v,f_hz,count")
    for x, fx, n in zip(v, f, chain.count(f)):
        print(f"{x:.5f},{fx:.1f},{int(n)}")
    return 0


def make_records(args):
    made, tables = records.make(args.nominal, args.samples, args.temperatures)
    records.write(made, tables, args.out, args.data)
    print(records.summary(made))
    print(f"written: {args.out} and {len(tables)} tables in {args.data}")
    if made["failed"]:
        print("model records: failed: " + ", ".join(made["failed"]), file=sys.stderr)
    # a stretch record is printed and written, and gates nothing
    if [name for name in made["failed"] if not made.get(name, {}).get("stretch")]:
        return EXIT_FAILED
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=(
        "phosc model: its transfer from a parameter file, or the records of make model. "
        "Exit status 2 for a missing or garbled input, 1 for a record that missed its limit."))
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("transfer", help="the model's transfer over the 410 mV span")
    one.add_argument("parameters", help="model_parameters.json from the model bench")
    one.add_argument("--offset", type=int, default=design.OFFSET_RESET_CODE, choices=range(128),
                     metavar="0..127")
    one.add_argument("--gain", type=int, default=design.GAIN_RESET_CODE, choices=range(64),
                     metavar="0..63")
    one.add_argument("--points", type=int, default=9, choices=range(2, 1001), metavar="2..1000")
    one.set_defaults(run=transfer)
    many = commands.add_parser("records", help="the records of make model")
    many.add_argument("--nominal", required=True, help="run folder of bench model at tt")
    many.add_argument("--samples", required=True, help="folder of bench model_blocks' sample runs")
    many.add_argument("--temperatures", required=True, help="folder of bench model_blocks' temperature runs")
    many.add_argument("--out", required=True, help="records file to write (JSON)")
    many.add_argument("--data", required=True, help="folder for the CSV tables")
    many.set_defaults(run=make_records)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ParameterError, records.RecordsError, ModelRangeError) as err:
        print(f"model: {err}", file=sys.stderr)
        return EXIT_REFUSED


if __name__ == "__main__":
    sys.exit(main())
