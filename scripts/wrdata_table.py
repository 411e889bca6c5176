#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wrdata_table.py  reads an ngspice wrdata table with vector names
# ------------------------------------------------------------------------------

import math

import numpy as np


class TableError(Exception):
    pass


def read(path, names):
    """Columns of a table written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    if not lines:
        raise TableError(f"{path}: empty")

    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}, line {number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two time points")

    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in ("time", *names)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise TableError(f"{path}: time does not increase")
    return columns
