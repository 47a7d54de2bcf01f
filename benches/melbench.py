"""Bench helpers shared by the melclk benches."""
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical", coil_scale=1.0),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high", coil_scale=1.03),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low", coil_scale=0.97),
}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=15\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


class BenchError(RuntimeError):
    """A simulation or measurement that could not produce its figure."""


RANGE_HIGH_ROW = re.compile(r"^row range_high, [^:]*: ([-+0-9.eE]+) GHz .* at (\S+)\s*$")


def range_high_rows(text, corner_name):
    """Return the frequencies in GHz of the 'row range_high' lines of an osc record at corner_name.

    A row that cannot be read, or that is for another corner, fails.
    """
    rows = []
    for line in text.splitlines():
        if not line.startswith("row range_high"):
            continue
        match = RANGE_HIGH_ROW.match(line)
        if not match:
            raise BenchError(f"range_high row not understood: {line.strip()!r}")
        if match.group(2) != corner_name:
            raise BenchError(f"range_high row is for {match.group(2)}, not {corner_name}")
        try:
            rows.append(float(match.group(1)))
        except ValueError:
            raise BenchError(f"range_high row holds {match.group(1)!r}, not a number") from None
    return rows


TANK_DRIVE = ("top_swing_v", "top_common_v")


def tank_drive(text):
    """Return the swing and common mode in V at the oscillator's top, as an osc record prints them.

    The swing is the osc bench's own, the peak of the differential. A figure that is missing, printed
    twice or not a positive number fails.
    """
    values = []
    for key in TANK_DRIVE:
        found = re.findall(rf"(?m)^{key} = (.*)$", text)
        if len(found) != 1:
            raise BenchError(f"{len(found)} '{key} = ' lines, need exactly one")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{key} is {found[0].strip()!r}, not a voltage") from None
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{key} is {found[0].strip()!r}, not a positive voltage")
        values.append(value)
    return tuple(values)


def corner():
    """Return the corner that this run simulates, from signoff's environment or tt."""
    name = os.environ.get("SIGNOFF_CORNER", os.environ.get("MELCLK_CORNER", "tt"))
    if "SIGNOFF_VDD" in os.environ:
        return dict(
            name=name,
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            coil_scale=float(os.environ["SIGNOFF_COIL_SCALE"]),
        )
    values = dict(CORNERS[name])
    values["name"] = name
    return values


def work_dir(name):
    """Return the folder for this run: signoff's own, or build/runs/NAME."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(folder):
    """Return the corner's model header, written like signoff's when run outside it."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    values = corner()
    path = folder / "header.spice"
    path.write_text(header_text(values["name"], values))
    return path


def header_text(name, values):
    """Return the text of a model header for a process, supply, temperature and res/cap corner."""
    process = values["process"]
    res = {"typical": "nom"}.get(values["res"], values["res"])
    cap = {"typical": "nom"}.get(values["cap"], values["cap"])
    rescap = f"res_{values['res']}__cap_{values['cap']}"
    lines = [f"* {name}"]
    lines += [f".param {key}=0" for key in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {key}=1" for key in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {COMBINED / part}" for part in parts]
    lines += [".option seed=1", f".temp {values['temp']}", f".param vdd={values['vdd']}",
              f".param coil_scale={values['coil_scale']}"]
    return "\n".join(lines) + "\n"


def compile_va(folder, source):
    """Compile a Verilog-A bench helper into the run folder with openvaf and return its library."""
    library = Path(folder) / f"{Path(source).stem}.osdi"
    library.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(library)], capture_output=True, text=True)
    if result.returncode != 0 or not library.exists():
        raise BenchError(f"openvaf could not compile {Path(source).name}: {result.stderr.strip()[-300:]}")
    return library


# Cells that are drawn: outside signoff the benches read their extraction, as signoff does
DRAWN = ("vco_bank",)


def leaf_sources(root=None):
    """Return the leaf netlists that a bench reads: the schematics, with each drawn cell's extraction."""
    root = Path(root or ROOT)
    sources = sorted((root / "build/xschem").glob("*.spice"))
    if not sources:
        raise BenchError("no leaf netlists under build/xschem: run make netlist")
    chosen = []
    for source in sources:
        if source.stem in DRAWN:
            source = root / "build/extracted" / source.name
            if not source.exists():
                raise BenchError(f"no extraction of the drawn cell {source.stem}: run make layout")
        chosen.append(source)
    return chosen


def netlist(folder):
    """Return the leaf-cell netlist: signoff's own, or the leaf netlists with the drawn cells extracted."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    sources = leaf_sources()
    path = folder / "cells.spice"
    path.write_text("".join(source.read_text() for source in sources))
    return path


def levels_above(root=None):
    """Return the netlists of the levels above the leaf cells, which every deck includes at its top.

    Each must hold subcircuits only: an element outside a .subckt would join every bench's top level,
    where its nodes float. Such a file fails the bench.
    """
    paths = sorted((Path(root or ROOT) / "spice").glob("*.spice"))
    for path in paths:
        depth = 0
        for number, line in enumerate(path.read_text().splitlines(), 1):
            word = line.split()[0].lower() if line.split() else ""
            if word == ".subckt":
                depth += 1
            elif word == ".ends":
                depth -= 1
            elif depth == 0 and word and not word.startswith(("*", "+")):
                raise BenchError(f"{path.name} line {number} lies outside a subcircuit: {line.strip()[:60]}")
    return paths


def preamble(folder, title):
    """Return a deck's first lines: title, corner header, leaf cells and the levels above."""
    lines = [f"* {title}", f".include {header(folder)}", f".include {netlist(folder)}"]
    lines += [f".include {path}" for path in levels_above()]
    lines += [f".include {ROOT / 'models/coil.spice'}", f".include {kit_cells()}"]
    return "\n".join(lines) + "\n"


TOP_LEVEL = ROOT / "spice/melclk_analog.spice"
DIVIDER = ROOT / "spice/divider.spice"

# Nodes that a bench holds under their names in melclk_analog, with the top level's wire loads on them
DETECTOR_NODES = ("refb", "fb", "up", "upb", "dn", "dnb", "vcp", "vctrl", "itail", "icp")


def elements(text, name):
    """Return the element lines of one subcircuit of a netlist, each with its continuation lines joined."""
    found, inside, header = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside, header = words[1] == name, True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+"):
            if not header:
                found[-1] += " " + line.strip().lstrip("+").strip()
        elif inside:
            found.append(line.strip())
            header = False
    if not found:
        raise BenchError(f"no subcircuit {name}, or it holds no elements")
    return found


def ports(text, name):
    """Return the ports of one subcircuit of a netlist, from its .subckt line and continuations."""
    found = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] == [name]:
            found = words[2:]
        elif found is not None and words[:1] and words[0].startswith("+"):
            found += line.strip().lstrip("+").split()
        elif found is not None:
            break
    if not found:
        raise BenchError(f"no subcircuit {name}, or it has no ports")
    return [word for word in found if "=" not in word]


def instance_nodes(line):
    """Return an X line's nodes, the words between its name and its cell."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1]


def detector_inputs(cells, source, top=None, divider=None):
    """Return the lines that drive and load refb and fb as melclk_analog does.

    The reference side is copied from melclk_analog. The feedback side is the divider's last 2/3 cell
    reduced to its output stage, the devices and wire loads on its qb and out nodes, with the node
    source in place of the cell's q. The logic's clock inputs on clk_ctrl and fb_div2 are kit inv_1
    cells.
    """
    top = elements(top if top is not None else TOP_LEVEL.read_text(), "melclk_analog")
    divider = elements(divider if divider is not None else DIVIDER.read_text(), "divider")
    lines = [f"Vq {source} fb_q 0"]

    # reference buffer, reference divider and wire loads, as at the top level
    for line in top:
        if line.split()[0].lower() in ("xpfd", "xdiv"):
            continue
        if line[0] in "cC" and line.split()[1] in DETECTOR_NODES:
            lines.append(line)
        elif line[0] in "xX" and "refb" in instance_nodes(line)[0]:
            lines.append(line)

    # feedback divider, and the output stage of the cell that drives fb
    cell_ports = ports(cells, "div23")
    if "out" not in cell_ports:
        raise BenchError("the divider's 2/3 cell has no port out")
    out = cell_ports.index("out")
    users = [(line, *instance_nodes(line)) for line in divider if line[0] in "xX"]
    drivers = [line for line, nodes, cell in users if cell == "div23" and nodes[out] == "fb"]
    if len(drivers) != 1:
        raise BenchError(f"{len(drivers)} div23 cells drive fb in the divider, need exactly one")
    lines += [f"xdiv_{line}" for line, nodes, _ in users if "fb" in nodes and line not in drivers]
    stage = []
    for line in elements(cells, "div23"):
        words = line.split()
        if line[0] in "xX" and words[1] in ("qb", "out") and words[2] in ("q", "qb") or \
                line[0] in "cC" and words[1] in ("qb", "out"):
            rename = {"q": "fb_q", "qb": "fb_qb", "out": "fb"}
            words = [f"{words[0]}_fb"] + [rename.get(word, word) for word in words[1:]]
            stage.append(" ".join(words))
    if sum(1 for line in stage if line[0] in "xX") != 4:
        raise BenchError("the divider's last cell has no two-inverter output stage on qb and out")
    lines += stage

    # clock inputs of the control logic
    lines.append("Xctrl_load clk_ctrl vss vss vdd vdd clk_ctrl_load sky130_fd_sc_hd__inv_1")
    lines.append("Xfb_div2_load fb_div2 vss vss vdd vdd fb_div2_load sky130_fd_sc_hd__inv_1")
    return "".join(line + "\n" for line in lines)


def kit_cells():
    """Return the file of the few kit standard cells that the benches use."""
    kit = ROOT / "build/kitcells.spice"
    if not kit.exists():
        raise BenchError("no build/kitcells.spice: run make")
    return kit


def failures(text):
    """Return the lines of an ngspice log that mean a failed run."""
    failed = [line for line in text.splitlines()
              if re.search(r"(?i)\berror\b|failed|singular matrix|timestep too small|no such", line)
              and "Warning" not in line]

    # Refuse a kit resistor of zero or negative size, which ngspice only warns about
    failed += [line for line in text.splitlines() if "resistance too low or not given" in line]
    return failed


def run(deck, folder, name, timeout=3600):
    """Run one ngspice deck in batch mode and return the figures it printed."""
    folder = Path(folder)
    # Write 16 significant digits, because a step of about 1 fs prints two equal times at the default 9
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    failed = failures(text)
    if result.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(failed[:5])}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_table(path, columns):
    """Read an ngspice wrdata file into a dict of arrays, first column time."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


class Session:
    """One interactive ngspice run that a bench can stop, change and resume.

    Commands go in through a pipe; each batch ends with a shell command that creates a flag
    file, so the bench knows that ngspice has finished the batch without reading its output.
    """

    POLL = 0.2

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.name = name
        (self.folder / ".spiceinit").write_text(SPICEINIT + "set noaskquit\n")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.batches = 0
        self.stop = None
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)

    def send(self, *commands, give_up=None):
        """Send commands and wait until ngspice has carried them out.

        When the log shows the text give_up first, ngspice is ended there and False is returned.
        """
        self.batches += 1
        flag = self.folder / f"{self.name}.flag{self.batches}"
        flag.unlink(missing_ok=True)
        self.process.stdin.write("\n".join(commands) + f"\nshell touch {flag.name}\n")
        self.process.stdin.flush()
        while not flag.exists():
            if self.process.poll() is not None:
                self.close()
                raise BenchError(f"{self.name}: ngspice ended before it finished: {' | '.join(commands)}")
            if give_up is not None and give_up in self.log_path.read_text():
                self.process.kill()
                self.process.wait()
                self.log.close()
                return False
            time.sleep(self.POLL)
        flag.unlink()
        self.check()
        if give_up is not None and give_up in self.log_path.read_text():
            self.close()
            return False
        return True

    def save(self, vectors):
        """Keep only the given vectors of the run."""
        self.send("save " + " ".join(vectors))

    def run_until(self, at, first=False, give_up=None):
        """Run or resume the transient until the first time point after at.

        Only the last stop is deleted, by its number: `delete all` would also drop the save list,
        and the run would then keep every node.
        """
        if self.stop is not None:
            self.send(f"delete {self.stop}")
        self.send(f"stop when time > {at:.9e}", "status")
        self.log.flush()
        numbers = re.findall(r"(?m)^\s*(\d+)\s+stop\s+when\s+time\s+>", self.log_path.read_text())
        if not numbers:
            self.close()
            raise BenchError(f"{self.name}: ngspice did not list the stop at {at:g} s")
        self.stop = int(numbers[-1])
        return self.send("run" if first else "resume", give_up=give_up)

    def table(self, name, vectors, columns):
        """Write the vectors so far and return them as a table."""
        self.send(f"wrdata {name} {' '.join(vectors)}")
        return read_table(self.folder / name, columns)

    def check(self):
        """Fail when the log so far shows a failed run."""
        self.log.flush()
        failed = failures(self.log_path.read_text())
        if failed:
            self.close()
            raise BenchError(f"{self.name}: ngspice failed: {' | '.join(failed[:5])}")

    def close(self):
        """End ngspice and keep its log."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def children_cpu(process=None):
    """Return the CPU seconds of the ended child processes, and of a running one if given."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    if process is not None and process.poll() is None:
        fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        seconds += (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    return seconds


class CpuClock:
    """CPU time of a bench and of its finished child processes, printed stage by stage."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.last = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        return own.ru_utime + own.ru_stime + children_cpu()

    def stage(self, name):
        """Print the CPU minutes since the last stage, start the next, and return the minutes."""
        now = self.now()
        minutes = (now - self.last) / 60
        print(f"{self.prefix}: cpu {minutes:.2f} min in {name}", flush=True)
        self.last = now
        return minutes
