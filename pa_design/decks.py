import os
import re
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
