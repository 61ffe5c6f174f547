"""Setup margin of sg13g2_dfrbp_1 on PSP at tt: capture edge against CLK-to-Q push-out.

Run from the project's root: python tests/cases/review/setup_margins.py [rising] (1 or 0).
Each run is dfrbp_setup.cir with its margin replaced, in a folder under build/review/.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
DECK = (HERE / "dfrbp_setup.cir").read_text()
FOLDER = Path("build/review")
SUPPLY = 1.2


def run(margin_ps: float, rising: int) -> tuple[float | None, bool]:
    deck = re.sub(r"^\.param margin=.*$", f".param margin={margin_ps:.3f}p", DECK, flags=re.M)
    deck = re.sub(r"^\.param rising=.*$", f".param rising={rising}", deck, flags=re.M)
    folder = FOLDER / f"r{rising}-m{margin_ps:.3f}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "deck.cir").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, check=True).stdout
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M))
    final = float(values["q_end"])
    if min(abs(final), abs(final - SUPPLY)) > 0.1:
        raise RuntimeError(f"{folder}: Q ends at {final} V, between the rails")
    captured = abs(final - SUPPLY * rising) < 0.1
    delay = float(values["clock_to_q"]) * 1e12 if captured and "clock_to_q" in values else None
    return delay, captured


def bisect(low: float, high: float, passes, resolution: float = 0.2) -> float:
    # low fails and high passes; returns the passing end of the bracket
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    rising = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    settled, _ = run(800, rising)
    print(f"data {'rising' if rising else 'falling'}: settled CLK to Q {settled:.2f} ps")

    edge = bisect(0, 300, lambda m: run(m, rising)[1])
    print(f"smallest margin that captures {edge:.1f} ps, CLK to Q there {run(edge, rising)[0]:.1f} ps")

    for growth in (0.05, 0.10, 0.20):
        def within(margin, growth=growth):
            delay, captured = run(margin, rising)
            return captured and delay <= settled * (1 + growth)
        print(f"CLK to Q within {growth:.0%} of settled from a margin of {bisect(edge, 300, within):.1f} ps")


if __name__ == "__main__":
    main()
