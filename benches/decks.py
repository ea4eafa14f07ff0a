"""Decks of the command benches, composed from the project's bench files on the sign-off's header
and cells, and run in ngspice."""

import re
import subprocess

# ngspice's own words for a run whose results are worthless
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|unable to open|is not a valid .* line|undefined parameter")


class BenchError(Exception):
    pass


def listed_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}


def inline(path, drop, seen=()):
    """A deck's lines with its .include files read in, and the subcircuits in `drop` left out: the
    netlist of the listed cells, read first, stands for them (extracted where drawn)."""
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target in seen:
                raise BenchError(f"{path}: {target} includes itself")
            lines += inline(target, drop, (*seen, path))
            continue
        if key == ".subckt" and words[1].lower() in drop:
            skipping = True
        if not skipping:
            lines.append(line)
        if key == ".ends" and skipping:
            skipping = False
    return lines


def compose(deck, header, netlist):
    """A deck from the project's bench file, run on the sign-off's models, options and cells."""
    lines = inline(deck, listed_cells(netlist))
    title, body = lines[0], lines[1:]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end"]) + "\n"


def ngspice(text, name, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                          capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    found = SPICE_ERRORS.search(output + done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return output
