"""Command: python3 -m trim COUNTS.csv (make trim COUNTS=file)."""

import argparse
import sys

from trim import counts_file, design, twopoint

EXIT_REFUSED = 2
EXIT_CLAMPED = 3

DESCRIPTION = """\
Two-point trim of phosc dies from 1 ms counts in pH 4 and pH 10 buffers.
Reads a CSV with the header die,pass,ph,offset,gain,count (columns in any
order, rows in any order). Pass 1 rows are taken at the reset codes (offset
%d, gain %d). Prints die,offset,gain,state, one line a die in die name order:
state 'next' gives the codes at which to take pass 2, 'final' the trimmed
codes.""" % (design.OFFSET_RESET_CODE, design.GAIN_RESET_CODE)

EPILOG = """\
exit status: 0 all dies trimmed or planned; 2 file refused (each fault
named with its line on standard error, nothing on standard output); 3 some
die's codes fell outside 0..127 / 0..63 (printed clamped, named on standard
error)."""


def die_line(die, u_design_counts_per_code):
    """(output line, clamp notes) for one die whose rows were accepted."""
    pass1_pair = counts_file.pair_of(die.pass1)
    if not die.pass2:
        codes = twopoint.pass1_result(pass1_pair, u_design_counts_per_code)
        offset2 = twopoint.pass2_offset_code(codes.offset)
        notes = ["pass 1 %s; pass 2 is planned at the clamped codes" % note
                 for note in codes.clamped()]
        return "%s,%d,%d,next" % (die.name, offset2, codes.gain), notes
    pass2_pair = counts_file.pair_of(die.pass2)
    codes = twopoint.final_result(pass1_pair, pass2_pair,
                                  u_design_counts_per_code)
    return ("%s,%d,%d,final" % (die.name, codes.offset, codes.gain),
            codes.clamped())


def main(argv=None, u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    parser = argparse.ArgumentParser(prog="python3 -m trim",
                                     description=DESCRIPTION, epilog=EPILOG)
    parser.add_argument("counts", metavar="COUNTS.csv",
                        help="the counts file")
    args = parser.parse_args(argv)
    try:
        with open(args.counts, "rb") as stream:
            data = stream.read()
    except OSError as err:
        print("trim: cannot read %s: %s" % (args.counts, err.strerror),
              file=sys.stderr)
        return EXIT_REFUSED
    dies, faults = counts_file.read_counts(data, u_design_counts_per_code)
    if faults:
        for fault in faults:
            print("trim: %s:%d: %s" % (args.counts, fault.line, fault.reason),
                  file=sys.stderr)
        return EXIT_REFUSED
    lines = ["die,offset,gain,state"]
    clamped = []
    for name in sorted(dies):
        line, notes = die_line(dies[name], u_design_counts_per_code)
        lines.append(line)
        clamped.extend("trim: die %s: %s" % (name, note) for note in notes)
    sys.stdout.write("\n".join(lines) + "\n")
    sys.stdout.flush()
    for note in clamped:
        print(note, file=sys.stderr)
    return EXIT_CLAMPED if clamped else 0


if __name__ == "__main__":
    sys.exit(main())
