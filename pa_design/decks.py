import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)
INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")
LOGIC = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def inline(text, root):
    """The project's own includes written out, so that the logic's path can be linked as signoff does."""
    return INCLUDE.sub(lambda match: inline((root / match[1]).read_text(), root), text)


def write(folder, name, title, body, parameters=None):
    """Deck `name`.sp in `folder`: title, the corner's header and cells, kit standard cells, then `body`."""
    lines = [title,
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{os.path.expandvars(STANDARD_CELLS)}"',
             re.sub(r"(?m)^\.end\s*$", "", body).rstrip(),
             *(f".param {key}={value}" for key, value in (parameters or {}).items()),
             ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_bench(template, folder, name, parameters, bench, probes=()):
    """benches/`template`.sp written out as deck `name` of `bench`, its wrdata file renamed to `name`.dat
    and extended by the vectors in `probes`."""
    root = Path.cwd()
    body = inline((root / "benches" / f"{template}.sp").read_text().split("\n", 1)[1], root)
    for index, path in enumerate(dict.fromkeys(LOGIC.findall(body))):
        # ngspice lowers the case of a path in sim_args, so the compiled logic is linked beside the deck
        if not (root / path).is_file():
            raise RuntimeError(f"{path} is missing: run make rtl")
        link = folder / f"logic{index}"
        link.unlink(missing_ok=True)
        link.symlink_to(root / path)
        body = body.replace(f'sim_args=["$ROOT/{path}"]', f'sim_args=["./{link.name}"]')
    if "$ROOT" in body:
        raise RuntimeError(f"benches/{template}.sp names $ROOT where it cannot be resolved")
    body = body.replace(f"wrdata {template}.dat", f"wrdata {name}.dat")
    if probes:
        body = re.sub(rf"(?m)^(wrdata {name}\.dat .*?)\s*$", lambda line: " ".join([line[1], *probes]), body)
    return write(folder, name, f"{name}: {template} deck of the {bench} bench", body, parameters)


def simulate(path):
    """Runs the deck in its own folder and returns its log's text; any ngspice error raises."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"ngspice failed on {path.name}; see {log}")
    return text


def _content_key(path):
    """The deck as ngspice reads it: its text less the title, with each included file (less its comments, which
    name the bench) and the linked logic by content."""
    def content(match):
        return hashlib.sha256(re.sub(r"(?m)^\*.*\n", "", Path(match[1]).read_text()).encode()).hexdigest()

    text = re.sub(r'(?m)^\.include\s+"([^"]+)"', content, path.read_text().split("\n", 1)[1])
    digest = hashlib.sha256(text.encode())
    for link in sorted(path.parent.glob("logic*")):
        if f"./{link.name}" in text:
            digest.update(link.resolve().read_bytes())
    return digest.hexdigest()[:24]


def simulate_shared(path, outputs):
    """simulate(path), run once for all the benches of one sign-off run that write the same deck under the same
    name: the first to come runs it, and the others wait for it and take a copy of its log and `outputs`."""
    store = Path(os.environ["SIGNOFF_DIR"]).resolve().parents[1] / "shared_runs"
    store.mkdir(exist_ok=True)
    key = f"{path.stem}_{_content_key(path)}"
    files = [path.with_suffix(".log"), *(path.parent / name for name in outputs)]
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = store / key
        if (kept / "done").is_file():
            for file in files:
                shutil.copyfile(kept / file.name, file)
            (path.parent / f"{path.stem}.shared").write_text(f"copied from {kept}\n")
            return path.with_suffix(".log").read_text(errors="replace")
        text = simulate(path)
        kept.mkdir(exist_ok=True)
        for file in files:
            shutil.copyfile(file, kept / file.name)
        (kept / "done").write_text(f"run in {path.parent}\n")
        return text


def calibration(folder, bench):
    """The cal deck at this corner, from power-up to 40 ns after DONE: its log's text and its wrdata file. The cal
    and gap benches both read it, so a sign-off run makes it once a corner."""
    path = write_bench("cal", folder, "cal", {}, bench)
    return simulate_shared(path, ["cal.dat"]), folder / "cal.dat"


def run_word(folder, trim, code, bench):
    """The pa deck at one trim and code with the switch's gate saved, as the model and gap benches both run it: its
    log's text and its wrdata file. Both read output power and efficiency, which 5 ps steps in place of the pa
    bench's 2 ps move by 0.002 dB and 0.04 points at code 8, trim 1, typical corner."""
    name = f"pa_t{trim}_c{code}"
    path = write_bench("pa", folder, name, {"code": code, "trim": trim, "tmax": "5p"}, bench, ["v(xcore.gate)"])
    return simulate_shared(path, [f"{name}.dat"]), folder / f"{name}.dat"


def figures(text):
    """Every `name = number` line of a log, the last one winning."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def main_or_exit(main):
    """Run a command bench's main; any failed run or missing figure exits non-zero, as the sign-off needs."""
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
