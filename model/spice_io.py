"""Reading what ngspice writes: printed figures, device tables and ASCII raw files."""
import os
import re
import subprocess

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error"
                        r"|Timestep too small|no such vector|Unable to open")


class SpiceError(RuntimeError):
    pass


def printed_values(text, names):
    """The last value printed as 'name = number' for each of NAMES."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def device_tables(text):
    """The blocks that 'show DEVICE : gm id vth' prints, as {device: {parameter: value}}."""
    tables, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "device":
            current = fields[1]
            if current in tables:
                raise SpiceError(f"device {current} is listed twice")
            tables[current] = {}
        elif fields[:1] == ["model"]:
            continue
        elif current is not None and len(fields) == 2 and re.fullmatch(r"[a-z]\w*", fields[0]):
            if not re.fullmatch(NUMBER, fields[1]):
                raise SpiceError(f"device {current}: {fields[0]} reads {fields[1]!r}")
            tables[current][fields[0]] = float(fields[1])
        elif fields:
            current = None
    return tables


def marked_tables(text, marker="device_row"):
    """Device tables in the order the deck asked for them: each 'show' follows an 'echo MARKER k'."""
    rows = {}
    parts = re.split(rf"(?m)^{marker} (\d+)\s*$", text)
    for index in range(1, len(parts), 2):
        tables = device_tables(parts[index + 1])
        if len(tables) != 1:
            raise SpiceError(f"{marker} {parts[index]}: ngspice printed {len(tables)} device tables, not one")
        rows[int(parts[index])] = next(iter(tables.values()))
    return rows


def read_raw(path):
    """The plots of an ASCII raw file as a list of (plot name, {vector: array})."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SpiceError(f"no raw file: {error}") from None
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: a plot without its sizes") from None
        complex_data = "complex" in header.get("Flags", "")
        names = [lines[index + 1 + k].split()[1] for k in range(count)]
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise SpiceError(f"{path}: no values after the variables of {header.get('Plotname')}")
        index += 1
        data = np.zeros((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            for variable in range(count):
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise SpiceError(f"{path}: the plot {header.get('Plotname')} ends early")
                fields = lines[index].split()
                if variable == 0 and (len(fields) != 2 or fields[0] != str(point)):
                    raise SpiceError(f"{path}: point {point} is missing or out of order")
                if variable and len(fields) != 1:
                    raise SpiceError(f"{path}: {lines[index]!r} is not one value")
                try:
                    parts = [float(part) for part in fields[-1].split(",")]
                except ValueError:
                    raise SpiceError(f"{path}: {fields[-1]!r} is no number") from None
                if len(parts) != (2 if complex_data else 1):
                    raise SpiceError(f"{path}: {fields[-1]!r} does not fit a {'complex' if complex_data else 'real'} plot")
                data[point, variable] = complex(*parts) if complex_data else parts[0]
                index += 1
        plots.append((header.get("Plotname", ""), {name.lower(): data[:, k] for k, name in enumerate(names)}))
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


def plot(plots, name):
    """The vectors of the one plot whose name starts with NAME."""
    found = [vectors for plot_name, vectors in plots if plot_name.lower().startswith(name.lower())]
    if len(found) != 1:
        raise SpiceError(f"{len(found)} plots named {name!r}")
    return found[0]


def run(deck, folder):
    """Runs one deck in FOLDER with one thread and returns its log, or raises on any ngspice error."""
    log = os.path.join(folder, os.path.basename(deck).replace(".sp", ".log"))
    # ngspice's notes on standard error would split the device tables in a shared file, so they
    # are kept apart and appended after the run. Standard output is line-buffered, because the
    # operating-point check reads the log while the run goes on.
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=output,
                              stderr=subprocess.PIPE, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(log, "a") as output:
        output.write(done.stderr)
    text = open(log).read()
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode or errors:
        raise SpiceError(f"{deck}: {errors[0] if errors else f'exit code {done.returncode}'} (see {log})")
    return text


def analysis_seconds(text):
    """ngspice's own CPU time of the run, from 'rusage time'."""
    times = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    if not times:
        raise SpiceError("the run printed no analysis time")
    return float(times[-1])
