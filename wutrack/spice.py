# ngspice runs with the kit's models

import os
import re
import shutil
import struct
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wutrack.kit import kit as find_kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
# Any line that reports an error ("Error:", "PPerror: syntax error", "3 errors"), but not a figure such as
# token_errors, whose word runs on, nor the deck's title, which ngspice echoes after "Circuit:"
FAILED = re.compile(r"(?im)^(?!\s*Circuit:).*(?:\b(?:pp)?errors?\b|\bfailed\b|\bnot found\b|\bno such\b|\bcannot\b|"
                    r"\bsingular\b|timestep too small).*$")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def as_dict(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


def corners(limits_path, liberty_only=False):
    """The corners of a locked limits file, or only those that have Liberty files."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                for entry in data["corner"] if not liberty_only or entry.get("lib")]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"cannot read the corners of {limits_path}: {error}") from error


def spiceinit(process_kit):
    """The kit's .spiceinit with one thread, because pooled sessions would otherwise share the cores."""
    source = process_kit.file(process_kit.root / "libs.tech" / "ngspice" / ".spiceinit")
    return source.read_text() + "\nset num_threads=1\n"


def environment(process_kit):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(process_kit.root.parent)
    env["PDK"] = process_kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck_text, folder, process_kit=None):
    """Run one ngspice session in its own folder and return what it printed."""
    process_kit = process_kit or find_kit()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(process_kit))
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    # No wall-clock limit: a deck's length is bounded by its stop time and largest step
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(process_kit),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}: {_first_problem(output)}")
    problem = FAILED.search(output)
    if problem:
        raise SpiceError(f"ngspice reported a problem on {deck}: {problem.group(0).strip()}")
    return output


def _first_problem(output):
    found = FAILED.search(output)
    return found.group(0).strip() if found else output.strip().splitlines()[-1:] or "no output"


def measurements(output, wanted):
    """Values printed as 'name = number' for every wanted name; a name missing or printed twice fails."""
    found, names = {}, set(wanted)
    for line in output.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"measurement {match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def at_corner(deck_text, corner, supply, temperature):
    """A deck moved to another MOS corner, supply and temperature; each of the three lines must be there."""
    changes = [
        (r"(?m)^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$", f".lib cornerMOSlv.lib mos_{corner}"),
        (r"(?m)^\.param\s+supply=[\d.]+", f".param supply={supply}"),
        (r"(?m)^\.temp\s+[-\d.]+\s*$", f".temp {temperature}"),
    ]
    for pattern, line in changes:
        deck_text, count = re.subn(pattern, line, deck_text)
        if count != 1:
            raise SpiceError(f"the deck needs exactly one line matching {pattern!r}")
    return deck_text


def last_point(path):
    """Every vector of an ngspice binary raw file of one real plot at its last point, by name; a file that is
    missing, cut short or not of that kind fails."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path} gives no number of variables or points") from error
    if fields.get("Flags") != "real" or points < 1:
        raise SpiceError(f"{path} holds no real plot with points")
    start = next((number for number, line in enumerate(header) if line.startswith("Variables:")), None)
    names = [line.split()[1] for line in header[start + 1:start + 1 + count]] if start is not None else []
    if len(names) != count or len(set(names)) != count:
        raise SpiceError(f"{path} lists {len(names)} distinct variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = struct.unpack_from(f"<{count}d", body, 8 * count * (points - 1))
    return dict(zip(names, values))


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Run a deck at a MOS corner and print its measurements.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--folder", type=Path, default=Path("build/runs"))
    parser.add_argument("--want", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    label = f"{arguments.deck.stem}_{arguments.corner}_{arguments.vdd:g}V_{arguments.temp:g}C"
    try:
        deck = at_corner(arguments.deck.read_text(), arguments.corner, arguments.vdd, arguments.temp)
        values = measurements(run(deck, arguments.folder / label), arguments.want)
    except (OSError, SpiceError) as error:
        print(f"spice: error: {arguments.deck}: {error}", file=sys.stderr)
        return 1
    print(f"{label}: " + " ".join(f"{name}={value:.4g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
