"""The counts file: CSV, header `die,pass,ph,offset,gain,count`.

Columns in any order, each once; rows in any order; one row a buffer reading:
die name, pass (1 or 2), pH (4 or 10), the offset and gain codes the count was
taken at, and the count of a 1 ms gate. Plain comma-separated fields: no
quoting, no blank lines. Surrounding spaces in a field are ignored.

Every fault is reported as (line, reason).
"""

import re
from typing import NamedTuple

from trim import design, twopoint

COLUMNS = ("die", "pass", "ph", "offset", "gain", "count")
INTEGER = re.compile(r"-?[0-9]+\Z")


class Fault(NamedTuple):
    line: int
    reason: str


class Row(NamedTuple):
    line: int
    die: str
    pass_number: int
    ph: int
    offset: int
    gain: int
    count: int


class Die(NamedTuple):
    """One die's accepted rows: pass1 and pass2 map pH to its Row."""

    name: str
    pass1: dict
    pass2: dict


def split_lines(data):
    """Decode the file; return its lines (CRLF or LF) or a Fault."""
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as err:
        return Fault(data[:err.start].count(b"\n") + 1, "not UTF-8 text")
    if text == "":
        return Fault(1, "empty file: expected the header %s"
                     % ",".join(COLUMNS))
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()  # the newline that ends the last line
    return [line[:-1] if line.endswith("\r") else line for line in lines]


def read_header(line):
    """Column positions by name, or a Fault for line 1."""
    names = [name.strip() for name in line.split(",")]
    for name in names:
        if name == "":
            return Fault(1, "empty column name in the header: expected %s"
                         % ",".join(COLUMNS))
        if name not in COLUMNS:
            return Fault(1, "unknown column '%s' in the header: expected %s"
                         % (name, ",".join(COLUMNS)))
        if names.count(name) > 1:
            return Fault(1, "column '%s' appears twice in the header" % name)
    for name in COLUMNS:
        if name not in names:
            return Fault(1, "missing column '%s' in the header: expected %s"
                         % (name, ",".join(COLUMNS)))
    return {name: names.index(name) for name in COLUMNS}


def integer_field(fields, column, name):
    text = fields[column[name]].strip()
    if not INTEGER.match(text):
        raise ValueError("%s '%s' is not an integer" % (name, text))
    return int(text)


def in_range(value, low, high, what):
    if not low <= value <= high:
        raise ValueError("%s %d is out of range %d..%d"
                         % (what, value, low, high))


def read_row(number, line, column):
    """One data line as a Row; ValueError says what is wrong with it."""
    if line.strip() == "":
        raise ValueError("blank line")
    if '"' in line:
        raise ValueError("quoted fields are not accepted")
    fields = line.split(",")
    if sorted(field.strip() for field in fields) == sorted(COLUMNS):
        raise ValueError("repeated header line")
    if len(fields) != len(COLUMNS):
        raise ValueError("%d fields, the header has %d"
                         % (len(fields), len(COLUMNS)))
    die = fields[column["die"]].strip()
    if die == "":
        raise ValueError("empty die name")
    if not die.isprintable():
        raise ValueError("die name %r has control characters" % die)
    pass_number = integer_field(fields, column, "pass")
    ph = integer_field(fields, column, "ph")
    offset = integer_field(fields, column, "offset")
    gain = integer_field(fields, column, "gain")
    count = integer_field(fields, column, "count")
    if pass_number not in (1, 2):
        raise ValueError("pass %d: a pass is 1 or 2" % pass_number)
    if ph not in (design.PH_LOW, design.PH_HIGH):
        raise ValueError("pH %d: the buffers are pH %d and pH %d"
                         % (ph, design.PH_LOW, design.PH_HIGH))
    in_range(offset, design.OFFSET_CODE_MIN, design.OFFSET_CODE_MAX,
             "offset code")
    in_range(gain, design.GAIN_CODE_MIN, design.GAIN_CODE_MAX, "gain code")
    if count < 0:
        raise ValueError("count %d is negative: a count is a number of FOUT "
                         "edges, 0 or more" % count)
    if count == 0:
        raise ValueError("count 0: no FOUT edge in the gate: the ring is "
                         "stopped or the gate never opened")
    if count < design.COUNT_MIN:
        raise ValueError("count %d is under %d, the count of a %g ms gate at "
                         "%g MHz, the lowest frequency the macro is specified "
                         "for (pH 4 aims at %d): a gate shorter than %g ms, "
                         "or a ring below its range"
                         % (count, design.COUNT_MIN, design.GATE_S * 1e3,
                            design.COUNT_MIN / design.GATE_S * 1e-6,
                            design.PH4_TARGET_COUNTS, design.GATE_S * 1e3))
    if count >= design.COUNT_SATURATED:
        raise ValueError("count %d is at or above %d: counter saturated"
                         % (count, design.COUNT_SATURATED))
    if pass_number == 1 and (offset, gain) != (design.OFFSET_RESET_CODE,
                                               design.GAIN_RESET_CODE):
        raise ValueError("pass 1 row at offset %d, gain %d: pass 1 is taken "
                         "at the reset codes, offset %d, gain %d"
                         % (offset, gain, design.OFFSET_RESET_CODE,
                            design.GAIN_RESET_CODE))
    return Row(number, die, pass_number, ph, offset, gain, count)


def read_counts(data,
                u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Parse the file's bytes: (dies by name, faults), faults in line order.

    Each line is read on its own first; the checks that need a die's whole
    set of rows run only once every line reads, so a refused row gives one
    fault, not a cascade. The dies are of use only when there is no fault.
    The design U is the one pass 1 used to choose pass 2's codes.
    """
    lines = split_lines(data)
    if isinstance(lines, Fault):
        return {}, [lines]
    column = read_header(lines[0])
    if isinstance(column, Fault):
        return {}, [column]
    if len(lines) == 1:
        return {}, [Fault(1, "no rows after the header")]
    faults = []
    readings = {}
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = read_row(number, line, column)
        except ValueError as err:
            faults.append(Fault(number, str(err)))
            continue
        key = (row.die, row.pass_number, row.ph)
        first = readings.setdefault(key, row)
        if (first.offset, first.gain, first.count) != (row.offset, row.gain,
                                                       row.count):
            faults.append(Fault(number, "die %s pass %d pH %d conflicts with "
                                "line %d (offset %d, gain %d, count %d here; "
                                "offset %d, gain %d, count %d there)"
                                % (row.die, row.pass_number, row.ph,
                                   first.line, row.offset, row.gain, row.count,
                                   first.offset, first.gain, first.count)))
    if faults:
        return {}, faults
    dies = {}
    for (name, pass_number, ph), row in readings.items():
        die = dies.setdefault(name, Die(name, {}, {}))
        (die.pass1 if pass_number == 1 else die.pass2)[ph] = row
    for name in sorted(dies):
        faults.extend(check_die(dies[name], u_design_counts_per_code))
    return dies, sorted(faults)


def pair_fault(die, pass_number, rows):
    """A Fault if a pass lacks a buffer or its pH 10 count is not above
    its pH 4 count; else None."""
    for ph, other in ((design.PH_LOW, design.PH_HIGH),
                      (design.PH_HIGH, design.PH_LOW)):
        if ph not in rows:
            return Fault(rows[other].line, "die %s pass %d has no pH %d row"
                         % (die.name, pass_number, ph))
    row4, row10 = rows[design.PH_LOW], rows[design.PH_HIGH]
    if not row10.count > row4.count:
        return Fault(max(row4.line, row10.line),
                     "die %s pass %d: count at pH 10 (%d, line %d) is not "
                     "above the count at pH 4 (%d, line %d)"
                     % (die.name, pass_number, row10.count, row10.line,
                        row4.count, row4.line))
    return None


def pair_of(rows):
    return rows[design.PH_LOW].count, rows[design.PH_HIGH].count


def check_die(die, u_design_counts_per_code=design.U_DESIGN_COUNTS_PER_CODE):
    """Faults that need a die's whole set of rows."""
    if not die.pass1:
        first = min(row.line for row in die.pass2.values())
        return [Fault(first, "die %s has pass 2 rows but no pass 1 rows"
                      % die.name)]
    fault = pair_fault(die, 1, die.pass1)
    if fault:
        return [fault]
    if not die.pass2:
        return []
    fault = pair_fault(die, 2, die.pass2)
    if fault:
        return [fault]
    _, gain1, offset2 = twopoint.pass1_codes(
        *pair_of(die.pass1), u_design_counts_per_code=u_design_counts_per_code)
    for row in sorted(die.pass2.values()):
        if (row.offset, row.gain) != (offset2, gain1):
            return [Fault(row.line, "die %s pass 2 row at offset %d, gain %d: "
                          "pass 1 (lines %d, %d) implies pass 2 at offset %d, "
                          "gain %d"
                          % (die.name, row.offset, row.gain,
                             die.pass1[design.PH_LOW].line,
                             die.pass1[design.PH_HIGH].line, offset2, gain1))]
    try:
        twopoint.measured_die_model(pair_of(die.pass1), pair_of(die.pass2),
                                    u_design_counts_per_code)
    except twopoint.TrimError as err:
        return [Fault(die.pass2[design.PH_LOW].line,
                      "die %s: %s" % (die.name, err))]
    return []
