import sys


class MeasureError(Exception):
    """A table or a point that cannot give a figure."""


def read(path, columns):
    """Rows of a table with a header line naming at least the given columns, as dicts of floats."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append({name: float(word) for name, word in zip(header, words)})
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {' '.join(words)}") from None
    if not rows:
        raise MeasureError(f"{path} has a header and no data")
    return rows


def figure(name, value, digits=4):
    """The line that signoff reads as a figure."""
    return f"{name} = {value:.{digits}g}"


def read_values(path, names):
    """(name, value) pairs of a file of 'name = value' lines, as ngspice's print writes them; every line must parse."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    pairs = []
    for number, line in enumerate(lines, start=1):
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            raise MeasureError(f"{path} line {number}: not a value of {', '.join(names)}: {line}")
        try:
            pairs.append((words[0].strip(), float(words[1])))
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line}") from None
    if not pairs:
        raise MeasureError(f"{path} is empty")
    return pairs


def command(argv, name, files, measure):
    """Command-line entry of a measurement: measure(*paths) gives the figure lines, printed on success."""
    if len(argv) != len(files) + 1:
        print(f"usage: python3 -m meas.{name} {' '.join(files)}", file=sys.stderr)
        return 2
    try:
        lines = measure(*argv[1:])
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
