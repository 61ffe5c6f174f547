"""Cuts the report of `caswing run` on the shipped plan down to the committed sample in reports/sample/.

Run from the project's root after `caswing run`. The sample keeps the report up to its first threshold table,
with the fit section cut to its first device and corner, the emitted model's section, that table, the level-3 section, the threshold plot
against length, the plot of the constant-current lines and the two error histograms.
"""
import re
import shutil
from pathlib import Path

SOURCE = Path("build/report")
TARGET = Path("reports/sample")
PICTURES = ("threshold_transfer.png", "series_lines.png", "error_above.png", "error_below.png")

text = (SOURCE / "index.md").read_text()
head, rest = text.split("### Against length\n", 1)
first_table = "\n#### " + rest.split("\n#### ", 2)[1]
level3 = "## The level-3 check" + text.split("## The level-3 check", 1)[1]

# Keep the fit section's summary, its first device and corner, and what follows them.
fit_head, fit_rest = head.split("## Fit of the single-equation model\n", 1)
fit_body, after_fit = fit_rest.split("\n## Emitted model against PSP\n", 1)
parts = fit_body.split("\n#### ")
head = (fit_head + "## Fit of the single-equation model\n" + parts[0] + "\n#### " + parts[1]
        + "\n## Emitted model against PSP\n" + after_fit)

# Keep the pictures that the sample carries.
kept = "|".join(re.escape(name) for name in PICTURES)
head = re.sub(r"^!\[[^]]*\]\((?!(?:" + kept + r")\))[^)]*\)\n", "", head, flags=re.M)

note = ("This sample was cut from `build/report/index.md` by `reports/make_sample.py` after `caswing run` on the "
        "shipped plan. The tables of the other devices, corners, widths and body biases, the fit tables of the other "
        "devices and corners, the other plots and `findings.csv` are left out.\n\n")
TARGET.mkdir(parents=True, exist_ok=True)
title, body = head.split("\n", 1)
(TARGET / "index.md").write_text(f"{title}\n\n{note}{body.lstrip()}### Against length\n{first_table}\n{level3}")
for name in PICTURES:
    shutil.copyfile(SOURCE / name, TARGET / name)
print(f"wrote {TARGET / 'index.md'} and " + ", ".join(str(TARGET / name) for name in PICTURES))
