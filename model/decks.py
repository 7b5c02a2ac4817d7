"""Decks for the model bench: plain ngspice decks made runnable as signoff runs them.

assemble() turns a deck of benches/ into one self-contained file: the title line,
then .include of signoff's header (corner models, options, temperature, .params)
and of its netlist (the listed cells: drawn ones extracted), then the deck with
its own .include lines inlined (env.inc, spice/napreg.sp and what that
includes). .param lines may follow the includes, and lines may be added
before .endc (prints and wrdata for the model); the deck's own lines and
figures are kept as they are.

run() runs ngspice in a folder and fails loudly: a non-zero exit, an "ERROR"
line of the deck, or a missing log is a DeckError.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    """A deck that could not be assembled, run or read."""


def _inline(path, seen):
    path = os.path.abspath(path)
    if path in seen:
        raise DeckError(f"{path}: included twice")
    seen.add(path)
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise DeckError(f"{path}: cannot read ({exc})") from exc
    out = []
    for ln in lines:
        m = INCLUDE.match(ln)
        if m and not os.path.isabs(m.group(1)):
            out.extend(_inline(os.path.join(os.path.dirname(path), m.group(1)), seen))
        else:
            out.append(ln)
    return out


def assemble(template, out_path, header, netlist, before_endc=(), params=()):
    """Write template (a path) made runnable to out_path; return out_path.

    params: lines put right after the includes (.param lines of the model benches).
    """
    lines = _inline(template, set())
    if not lines or lines[0].startswith("."):
        raise DeckError(f"{template}: no title line")
    body = lines[1:]
    if before_endc:
        idx = [i for i, ln in enumerate(body) if ln.strip().lower() == ".endc"]
        if len(idx) != 1:
            raise DeckError(f"{template}: needs exactly one .endc to add lines before it")
        body = body[:idx[0]] + list(before_endc) + body[idx[0]:]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + list(params)
                     + body) + "\n"
    with open(out_path, "w") as fh:
        fh.write(text)
    return out_path


def run(deck, folder, log_name="run.log"):
    """Run ngspice -b on deck in folder; return the log's text.

    A non-zero exit, an 'ERROR' line printed by the deck, ngspice's own
    'Error' lines about the circuit, or a missing log raise DeckError.
    """
    log = os.path.join(folder, log_name)
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    try:
        with open(log) as fh:
            text = fh.read()
    except OSError as exc:
        raise DeckError(f"{log}: cannot read ({exc})") from exc
    bad = [ln for ln in text.splitlines()
           if ln.startswith("ERROR") or ln.lower().startswith("error")]
    if proc.returncode != 0 or bad:
        tail = (bad or text.splitlines()[-5:] or ["(empty log)"])[0]
        raise DeckError(f"{deck}: ngspice exit {proc.returncode}: {tail} (log {log})")
    return text


def figures(text):
    """Return {name: float} of the 'name = value' lines of a log; later lines win."""
    out = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out
