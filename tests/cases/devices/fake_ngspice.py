# A stand-in for ngspice in the devices bench tests: made-up currents for the sweep decks.
import math
import os
import re
import sys
from pathlib import Path

# PSP's vth as the PSP decks save it, which the bench does not read
PSP_VTH = 0.45


def current(vg: float, vd: float, instance: int) -> float:
    # About 2e-15 A at 0 V, 0.8 uA near 0.52 V and 0.4 mA at 1.5 V, times the instance number, and zero at
    # zero drain bias
    overdrive = math.log1p(math.exp((abs(vg) - 0.5) / 0.05))
    return 1e-6 * overdrive ** 2 * (1 - math.exp(-abs(vd) / 0.05)) * (instance + 1)


def steps(start: str, stop: str, step: str) -> list[float]:
    start, stop, step = float(start), float(stop), float(step)
    count = int(round((stop - start) / step)) + 1
    return [start + k * step for k in range(count)]


def main(arguments: list[str]) -> int:
    if arguments == ["-v"]:
        print("** ngspice-45 : stand-in of the devices tests")
        return 0
    deck = Path("deck.sp").read_text()

    # A deck of the compiled model draws FAKE_RATIO times the current, and FAKE_PSP_OUTPUT ("garbled" or
    # "missing") spoils the output of every PSP deck.
    compiled = "pre_osdi" in deck
    ratio = float(os.environ.get("FAKE_RATIO", "1")) if compiled else 1.0
    spoiled = "" if compiled else os.environ.get("FAKE_PSP_OUTPUT", "")
    vectors = re.search(r"^wrdata out\.txt (.*)$", deck, re.MULTILINE).group(1).split()
    Path("ngspice.log").write_text("stand-in run\n")
    if spoiled == "missing":
        return 0

    rows = []
    gate = re.search(r"^dc vg (\S+) (\S+) (\S+) vsel (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    if gate:
        # Gate inner, selector outer; the drain levels of the selector are not read, only their sign.
        sign = 1 if float(gate.group(2)) > 0 else -1
        for _ in steps(*gate.group(4, 5, 6)):
            for vg in steps(*gate.group(1, 2, 3)):
                values = []
                for name in vectors:
                    if name.startswith("@"):
                        values.append(PSP_VTH)
                        continue
                    index = int(re.fullmatch(r"i\(bd(\d+)\)", name).group(1))
                    values.append(-sign * ratio * current(vg, 1.0, index))
                rows.append([vg, *values])
    else:
        output = re.search(r"^dc vd (\S+) (\S+) (\S+) vg (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
        sign = 1 if float(output.group(2)) > 0 else -1
        for vg in steps(*output.group(4, 5, 6)):
            for vd in steps(*output.group(1, 2, 3)):
                values = []
                for name in vectors:
                    if name == "v(g)":
                        values.append(vg)
                        continue
                    if name.startswith("@"):
                        values.append(PSP_VTH)
                        continue
                    index = int(re.fullmatch(r"i\(vm(\d+)\)", name).group(1))
                    values.append(sign * ratio * current(vg, vd, index))
                rows.append([vd, *values])

    lines = [" ".join(["scale", *vectors])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if spoiled == "garbled":
        lines[2] = lines[2].replace("e", "x", 1)
    Path("out.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
