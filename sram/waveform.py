from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveforms:
    def __init__(self, names, data, source):
        self.names = names
        self.source = source
        self.columns = {name.lower(): data[:, i] for i, name in enumerate(names)}

    @property
    def scale(self):
        return self.columns[self.names[0].lower()]

    def column(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source}: no column {name!r}, the columns are "
                                f"{' '.join(self.names)}") from None

    def __len__(self):
        return len(self.scale)


def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: empty file")
    header_number, names = rows[0]
    if len({name.lower() for name in names}) != len(names):
        raise WaveformError(f"{path}:{header_number}: repeated column name in {' '.join(names)}")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values under {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(np.isfinite(row)):
            raise WaveformError(f"{path}:{number}: value is not finite")
        values.append(row)
    if len(values) < 2:
        raise WaveformError(f"{path}: {len(values)} data rows, at least 2 are needed")
    return Waveforms(names, np.array(values), str(path))
