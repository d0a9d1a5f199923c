import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^pa tt code=(\d+)\.0: (.*)$", re.M)


def sweep(out):
    codes = ",".join(str(code) for code in range(16))
    done = subprocess.run(["signoff", "sim", "signoff/classe_pa.toml", "pa", "--corner", "tt", "--at", f"code={codes}",
                           "-j", "2", "--out", out], capture_output=True, text=True)
    rows = {}
    for code, text in LINE.findall(done.stdout):
        figures = dict(part.split("=") for part in text.split(", "))
        rows[int(code)] = {name: float(figures[name]) for name in ("pout_dbm", "de_pct", "v_on_mv", "vpk_v")}
    if sorted(rows) != list(range(16)):
        sys.exit(f"the sweep gave codes {sorted(rows)}; see {out}")
    return rows


def main(path, out):
    rows = sweep(out)
    codes = sorted(rows)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(codes, [rows[code]["pout_dbm"] for code in codes], "o-", label="Pout (dBm)")
    top.set_ylabel("Pout (dBm)")
    right = top.twinx()
    right.plot(codes, [rows[code]["de_pct"] for code in codes], "s--", color="tab:orange")
    right.set_ylabel("drain efficiency (%)", color="tab:orange")
    bottom.plot(codes, [rows[code]["v_on_mv"] for code in codes], "o-", color="tab:green")
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("drain at gate start (mV)")
    bottom.set_xlabel("bank code")
    top.set_title("forced-code sweep at tt, schematic (pa bench)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
