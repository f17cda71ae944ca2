from __future__ import annotations

import os
import re

import numpy as np

__all__ = ["RawError", "Plot", "read", "find"]


class RawError(Exception):
    """A raw file that can't be read, or a plot or vector it doesn't hold."""


class Plot:
    """One plot of a raw file.

    name    the plot name ('AC Analysis', 'Transient Analysis', ...)
    title   the deck's title line
    names   vector names in file order, lower case; names[0] is the scale
    scale   the first vector (time or frequency), real
    plot['v(x)'] the vector as a numpy array (complex for a complex plot),
                 looked up case-insensitively
    """

    def __init__(self, path, name, title, flags, names, data):
        self.path = path
        self.name = name
        self.title = title
        self.flags = flags
        self.names = list(names)
        self._data = data  # shape (nvars, npoints)
        self.complex = np.iscomplexobj(data)

    def __len__(self):
        return self._data.shape[1]

    def __contains__(self, key):
        return key.lower() in self.names

    def __getitem__(self, key):
        k = key.lower()
        if k not in self.names:
            raise RawError(
                f"{self.path}: plot '{self.name}' has no vector '{key}' "
                f"(it has: {', '.join(self.names)})"
            )
        return self._data[self.names.index(k)]

    @property
    def scale(self):
        """The first vector (time or frequency), as real numbers."""
        s = self._data[0]
        return s.real.copy() if self.complex else s

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.names)} vectors, {len(self)} points)"


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "command", "option", "dimensions", "offset")


def _fail(path, msg):
    raise RawError(f"{path}: {msg}")


def _readline(buf, pos):
    """Return (line without newline, next position) or (None, pos) at the end."""
    if pos >= len(buf):
        return None, pos
    end = buf.find(b"\n", pos)
    if end < 0:
        return buf[pos:], len(buf)
    return buf[pos:end], end + 1


def _parse_header(path, buf, pos, nplot):
    """Parse one plot header starting at pos; return (header dict, variables, data pos, kind)."""
    hdr = {}
    variables = []
    while True:
        raw_line, pos = _readline(buf, pos)
        if raw_line is None or (pos >= len(buf) and not buf.endswith(b"\n")):
            _fail(path, f"truncated: plot {nplot} header ends before its data "
                        f"('Binary:' or 'Values:' line missing)")
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            _fail(path, f"garbled: plot {nplot} header has non-text bytes "
                        f"({raw_line[:40]!r})")
        if not line.strip():
            continue
        low = line.lower()
        if low.startswith("binary:"):
            kind = "binary"
            break
        if low.startswith("values:"):
            kind = "ascii"
            break
        if low.startswith("variables:"):
            nvars = _int_field(path, hdr, "no. variables", nplot)
            for k in range(nvars):
                vline, pos = _readline(buf, pos)
                if vline is None or (pos >= len(buf) and not buf.endswith(b"\n")):
                    _fail(path, f"truncated: plot {nplot} lists {k} of {nvars} variables")
                parts = vline.decode("ascii", "replace").split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != k:
                    _fail(path, f"garbled: plot {nplot} variable line {k} reads "
                                f"{vline[:60]!r}")
                variables.append(parts[1].lower())
            continue
        if ":" not in line:
            _fail(path, f"garbled: plot {nplot} header line {line[:60]!r} is not 'Key: value'")
        key, val = line.split(":", 1)
        key = key.strip().lower()
        if key not in _HEADER_KEYS:
            _fail(path, f"garbled: plot {nplot} header has unknown key {key[:40]!r}")
        hdr[key] = val.strip()
    for req in ("plotname", "flags", "no. variables", "no. points"):
        if req not in hdr:
            _fail(path, f"garbled: plot {nplot} header lacks '{req}'")
    if not variables:
        _fail(path, f"garbled: plot {nplot} header has no 'Variables:' list")
    return hdr, variables, pos, kind


def _int_field(path, hdr, key, nplot):
    if key not in hdr:
        _fail(path, f"garbled: plot {nplot} header lacks '{key}' before 'Variables:'")
    try:
        n = int(hdr[key])
    except ValueError:
        _fail(path, f"garbled: plot {nplot} '{key}' is {hdr[key]!r}, not a number")
    if n < 0 or (key == "no. variables" and n < 1):
        _fail(path, f"garbled: plot {nplot} '{key}' is {n}")
    return n


def read(path) -> list[Plot]:
    """Read every plot of an ngspice raw file.

    Returns a list of Plot in file order. Raises RawError on a missing, empty,
    truncated or garbled file.
    """
    path = os.fspath(path)
    if not os.path.exists(path):
        raise RawError(f"{path}: missing (no such file; did the deck's 'write' run?)")
    with open(path, "rb") as fh:
        buf = fh.read()
    if not buf.strip():
        raise RawError(f"{path}: empty file (0 plots)")
    if not buf.lstrip().lower().startswith(b"title:"):
        raise RawError(f"{path}: garbled: does not start with 'Title:' "
                       f"(starts {buf[:40]!r}); not an ngspice raw file")
    plots = []
    pos = 0
    while pos < len(buf):
        # skip blank lines between plots
        m = re.compile(rb"[ \t\r\n]*").match(buf, pos)
        pos = m.end()
        if pos >= len(buf):
            break
        nplot = len(plots) + 1
        if not buf[pos:pos + 6].lower() == b"title:":
            _fail(path, f"garbled: {len(buf) - pos} bytes after plot {nplot - 1} "
                        f"are not a new plot (start {buf[pos:pos + 30]!r})")
        hdr, names, pos, kind = _parse_header(path, buf, pos, nplot)
        nvars = _int_field(path, hdr, "no. variables", nplot)
        npts = _int_field(path, hdr, "no. points", nplot)
        if len(names) != nvars:
            _fail(path, f"garbled: plot {nplot} lists {len(names)} variables, "
                        f"header says {nvars}")
        flags = hdr["flags"].lower().split()
        is_complex = "complex" in flags
        if not is_complex and "real" not in flags:
            _fail(path, f"garbled: plot {nplot} flags {hdr['flags']!r} are neither real "
                        f"nor complex")
        if kind == "binary":
            width = 2 if is_complex else 1
            nbytes = 8 * width * nvars * npts
            if pos + nbytes > len(buf):
                got = (len(buf) - pos) // (8 * width * nvars)
                _fail(path, f"truncated: plot {nplot} ('{hdr['plotname']}') should hold "
                            f"{npts} points, the file ends after {got}")
            arr = np.frombuffer(buf, dtype="<f8", count=width * nvars * npts, offset=pos)
            pos += nbytes
            if is_complex:
                arr = arr.reshape(npts, nvars, 2)
                data = (arr[..., 0] + 1j * arr[..., 1]).T.copy()
            else:
                data = arr.reshape(npts, nvars).T.copy()
        else:
            data, pos = _read_ascii(path, buf, pos, nvars, npts, is_complex, nplot,
                                    hdr["plotname"])
        if not np.all(np.isfinite(data)):
            bad = np.argwhere(~np.isfinite(data))[0]
            _fail(path, f"garbled: plot {nplot} ('{hdr['plotname']}') holds a non-finite "
                        f"value in '{names[bad[0]]}' at point {bad[1]}")
        plots.append(Plot(path, hdr["plotname"], hdr.get("title", ""), flags, names, data))
    if not plots:
        raise RawError(f"{path}: empty file (0 plots)")
    return plots


def _read_ascii(path, buf, pos, nvars, npts, is_complex, nplot, pname):
    dtype = complex if is_complex else float
    data = np.empty((nvars, npts), dtype=dtype)
    # tokens up to the next plot header (or the end of file)
    m = re.compile(rb"^[ \t]*title:", re.I | re.M).search(buf, pos)
    end = m.start() if m else len(buf)
    try:
        tokens = buf[pos:end].decode("ascii").split()
    except UnicodeDecodeError:
        _fail(path, f"garbled: plot {nplot} ascii values hold non-text bytes")
    need = npts * (nvars + 1)
    if len(tokens) < need:
        got = len(tokens) // (nvars + 1)
        _fail(path, f"truncated: plot {nplot} ('{pname}') should hold {npts} points, "
                    f"the file ends after {got}")
    if len(tokens) > need:
        _fail(path, f"garbled: plot {nplot} ('{pname}') has {len(tokens) - need} values "
                    f"beyond its {npts} points")
    k = 0
    for i in range(npts):
        if tokens[k] != str(i):
            _fail(path, f"garbled: plot {nplot} point {i} is numbered {tokens[k][:20]!r}")
        k += 1
        for j in range(nvars):
            tok = tokens[k]
            k += 1
            try:
                if is_complex:
                    re_s, im_s = tok.split(",")
                    data[j, i] = complex(float(re_s), float(im_s))
                else:
                    data[j, i] = float(tok)
            except ValueError:
                _fail(path, f"garbled: plot {nplot} point {i} variable {j} reads "
                            f"{tok[:30]!r}, not a number")
    return data, end


def find(path, kind) -> Plot:
    """The first plot of the file whose name contains `kind` (case-insensitive).

    kind: e.g. 'noise spectral', 'integrated noise', 'ac', 'transient', 'op'
    (a match at a word's start is preferred: 'op' finds 'Operating Point').
    """
    plots = read(path)
    k = kind.lower()
    # A match at the start of a word wins ('ac' is 'AC Analysis', not 'DC transfer
    # characteristic'; 'op' is 'Operating Point'); else any plot containing kind.
    word = re.compile(r"\b" + re.escape(k))
    for p in plots:
        if word.search(p.name.lower()):
            return p
    for p in plots:
        if k in p.name.lower():
            return p
    raise RawError(f"{path}: no plot named like '{kind}' "
                   f"(plots: {', '.join(repr(p.name) for p in plots)})")
