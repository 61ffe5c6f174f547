from dataclasses import dataclass

# A stage that names the plan file and its hash reads the plan's whole text.
PLAN_TEXT = "plan text"


@dataclass(frozen=True)
class Stage:
    """What a stage reads and writes, as its key and record need it.

    The stage's own source files are not listed here: they are found from the imports of its module.
    """
    name: str
    module: str
    plan: tuple[str, ...]
    writes: tuple[str, ...]
    reads: tuple[str, ...] = ()
    sliced: bool = True
    decks: bool = False
    ngspice: bool = False
    # Files beside the package, relative to its parent folder, that the stage's key also takes
    data: tuple[str, ...] = ()


STAGES = {stage.name: stage for stage in (
    Stage("sweep", "caswing.stages.sweep", writes=("sweeps",), decks=True, ngspice=True,
          plan=("kit", "corner", "device", "order", "fit", "transfer", "width", "body", "cells", "knots", "output",
                "series", "capacitance")),
    Stage("leakage", "caswing.stages.leakage", writes=("leakage",), decks=True, ngspice=True,
          plan=("kit", "corner", "device", "body", "leakage")),
    Stage("extract", "caswing.stages.extract", writes=("extract",), reads=("sweep",),
          plan=("kit", "corner", "device", "order", "fit", "transfer", "width", "body", "series")),
    Stage("fit", "caswing.stages.fit", writes=("fit",), reads=("sweep", "leakage"),
          plan=("kit", "corner", "device", "order", "fit", "transfer", "width", "body", "cells", "knots", "output")),
    Stage("emit", "caswing.stages.emit", writes=("va",), reads=("fit", "leakage"), plan=("kit", "corner", "device"),
          data=("veriloga/caswing_mos.va", "veriloga/caswing_leakage.vams")),
    Stage("level3", "caswing.stages.level3", writes=("bench/level3.json",), sliced=False, decks=True, ngspice=True,
          plan=("kit",)),
    Stage("sections", "caswing.stages.sections", writes=("bench/sections.json",), sliced=False, decks=True,
          ngspice=True, plan=("kit", "corner", "device", "order", "fit", "transfer")),
    Stage("devices", "caswing.stages.devices", writes=("bench/devices",), reads=("emit",), decks=True, ngspice=True,
          plan=("kit", "corner", "device", "fit", "transfer", "width", "body", "cells", "knots", "output")),
    Stage("report", "caswing.stages.report", writes=("report",),
          reads=("sweep", "extract", "fit", "level3", "sections", "devices"),
          plan=("name", "findings", PLAN_TEXT)),
)}

# The deck limit decides only whether the plan loads, so no stage reads it.
UNREAD = ("limits",)

COMMANDS = {
    "run": ("sweep", "leakage", "extract", "fit", "emit", "level3", "sections", "devices", "report"),
    "sweep": ("sweep",),
    "leakage": ("leakage",),
    "extract": ("extract",),
    "fit": ("fit",),
    "emit": ("emit",),
    "report": ("report",),
}
