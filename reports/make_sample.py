"""Cuts the report of `caswing run` on the shipped plan down to the committed sample in reports/sample/.

Run from the project's root after `caswing run`. The sample keeps the report up to its first threshold table,
that table, the level-3 section and the threshold plot against length.
"""
import re
import shutil
from pathlib import Path

SOURCE = Path("build/report")
TARGET = Path("reports/sample")
PICTURE = "threshold_transfer.png"

text = (SOURCE / "index.md").read_text()
head, rest = text.split("### Against length\n", 1)
first_table = "\n#### " + rest.split("\n#### ", 2)[1]
level3 = "## The level-3 check" + text.split("## The level-3 check", 1)[1]

# Keep the one picture that the sample carries.
head = re.sub(r"^!\[[^]]*\]\((?!" + re.escape(PICTURE) + r")[^)]*\)\n", "", head, flags=re.M)

note = ("This sample was cut from `build/report/index.md` by `reports/make_sample.py` after `caswing run` on the "
        "shipped plan. The tables of the other devices, corners, widths and body biases, the other plots and "
        "`findings.csv` are left out.\n\n")
TARGET.mkdir(parents=True, exist_ok=True)
title, body = head.split("\n", 1)
(TARGET / "index.md").write_text(f"{title}\n\n{note}{body.lstrip()}### Against length\n{first_table}\n{level3}")
shutil.copyfile(SOURCE / PICTURE, TARGET / PICTURE)
print(f"wrote {TARGET / 'index.md'} and {TARGET / PICTURE}")
