import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa_design import decks, measure  # noqa: E402

# what the cal deck itself prints: the drain's peak over the whole run and the time of DONE
DECK_FIGURES = re.compile(r"(?m)^(vpk_v|done_ns)\s*=\s*([-+0-9.eE]+)")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, data = decks.calibration(folder, "cal")
    printed = dict(DECK_FIGURES.findall(text))
    for name in ("vpk_v", "done_ns"):
        if name not in printed:
            raise RuntimeError(f"the cal deck printed no {name}; see {folder / 'cal.log'}")
        print(f"{name} = {printed[name]}")
    status = measure.main([str(data), "--drain-supply", os.environ["SIGNOFF_VDRAIN"], "--supply", os.environ["SIGNOFF_VDD"],
                           "--bits", "--trim"])
    if status:
        raise RuntimeError(f"the output figures of {data} could not be measured")


if __name__ == "__main__":
    decks.main_or_exit(main)
