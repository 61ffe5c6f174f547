import ast
import dataclasses
import hashlib
import importlib
import json
import re
import tomllib
from pathlib import Path

import caswing
from caswing import console, files, kit as kit_module
from caswing.pipeline import PLAN_TEXT, STAGES, Stage

# Raise it when the record's fields or the way a key is made change, so that older records are not trusted.
FORMAT = 1

SOURCE_ROOT = Path(caswing.__file__).parent
TEMPLATE = re.compile(r"[\"']([\w.+-]+\.sp\.j2)[\"']")
TEMPLATE_USE = re.compile(r"{%-?\s*(?:include|extends|import|from)\s+[\"']([^\"']+)[\"']")


# Source files

def module_file(root: Path, module: str) -> Path | None:
    parts = module.split(".")
    if parts[0] != "caswing":
        return None
    base = root.joinpath(*parts[1:])
    for path in (base / "__init__.py", base.with_suffix(".py")):
        if path.is_file():
            return path
    return None


class Sources:
    """caswing's source files under one root, each parsed once."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self._imports: dict[Path, set[str]] = {}

    def _imported(self, module: str, path: Path) -> set[str]:
        if path not in self._imports:
            self._imports[path] = self._read_imports(module, path)
        return self._imports[path]

    def _read_imports(self, module: str, path: Path) -> set[str]:
        package = module if path.name == "__init__.py" else module.rpartition(".")[0]
        found = set()

        # Imports are statements, so the walk leaves expressions out, which makes it several times faster.
        waiting = [ast.parse(path.read_bytes(), filename=str(path))]
        while waiting:
            node = waiting.pop()
            waiting.extend(child for child in ast.iter_child_nodes(node)
                           if isinstance(child, (ast.stmt, ast.excepthandler, ast.match_case)))
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    outer = package.split(".")
                    outer = outer[:len(outer) - node.level + 1]
                    base = ".".join([*outer, base] if base else outer)
                found.add(base)

                # `from caswing import sweep` names a module, and `from caswing.sweep import grid` a name in one.
                found.update(f"{base}.{alias.name}" for alias in node.names
                             if module_file(self.root, f"{base}.{alias.name}") is not None)
        return {name for name in found if name == "caswing" or name.startswith("caswing.")}

    def closure(self, module: str) -> list[Path]:
        """The files of a module and of every caswing module that it imports, directly or through others."""
        seen: dict[str, Path] = {}
        waiting = [module]
        while waiting:
            parts = waiting.pop().split(".")

            # Importing a module runs the __init__ of each package above it.
            for depth in range(1, len(parts) + 1):
                name = ".".join(parts[:depth])
                path = None if name in seen else module_file(self.root, name)
                if path is not None:
                    seen[name] = path
                    waiting.extend(self._imported(name, path))
        return sorted(set(seen.values()))

    def templates(self, sources: list[Path]) -> list[Path]:
        """The deck templates that the sources name, and those that the templates use in turn."""
        names = {name for path in sources for name in TEMPLATE.findall(path.read_text(errors="replace"))}
        found = set()
        while names:
            path = self.root / "decks" / names.pop()
            if path not in found and path.is_file():
                found.add(path)
                names.update(TEMPLATE_USE.findall(path.read_text(errors="replace")))
        return sorted(found)


# File contents

def content_hash(path: Path) -> str | None:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        return None


def _digest(value) -> str:
    text = json.dumps(value, sort_keys=True, default=str, ensure_ascii=False)
    return hashlib.sha256(text.encode()).hexdigest()


def _stamp(path: Path):
    try:
        status = path.stat()
    except OSError:
        return None
    return status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


# Records

def record_name(stage: Stage, plan, selection) -> str:
    # One record a stage and selection. A stage on the whole plan has the plain name.
    corners = "+".join(corner.name for corner in selection.corners)
    devices = "+".join(device.name for device in selection.devices)
    if not stage.sliced or (corners, devices) == ("+".join(entry.name for entry in plan.corners),
                                                  "+".join(device.name for device in plan.devices)):
        return f"{stage.name}.json"
    tag = f"{stage.name}--corner-{corners}--device-{devices}"
    if not re.fullmatch(r"[\w.+-]+", tag):
        tag = f"{stage.name}--{_digest(dataclasses.asdict(selection))[:16]}"
    return tag + ".json"


def read_record(path: Path) -> dict | None:
    """The record at path, or None when it is missing, unreadable or not a record of this format."""
    try:
        data = json.loads(Path(path).read_bytes())
    except (OSError, ValueError):
        return None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("key"), str):
        return None
    inputs, outputs, said = data.get("inputs"), data.get("outputs"), data.get("said")
    if inputs is not None and not _file_table(inputs):
        return None
    if not _file_table(outputs) or not isinstance(said, list) or not all(isinstance(line, str) for line in said):
        return None
    return data


def _file_table(table) -> bool:
    return isinstance(table, dict) and all(isinstance(name, str) and (value is None or isinstance(value, str))
                                           for name, value in table.items())


class Run:
    """The stage keys of one command: each stage runs or keeps its outputs."""

    def __init__(self, plan, kit, build: Path, selection, source_root: Path | None = None, replay: bool = False):
        self.plan = plan
        self.kit = kit
        self.build = Path(build)
        self.selection = selection
        self.source_root = Path(SOURCE_ROOT if source_root is None else source_root)
        self.replay = replay
        self.folder = self.build / "stages"
        self.sources = Sources(self.source_root)
        self._plan_data = None
        self._hashes: dict[Path, tuple] = {}
        self._kit_part = None

    # Parts of a key

    def _hash(self, path: Path) -> str | None:
        # Within a run a file keeps its hash until it is written again, which gives it a new stamp.
        path = Path(path)
        stamp = _stamp(path)
        if stamp is None:
            return None
        known = self._hashes.get(path)
        if known is None or known[0] != stamp:
            known = (stamp, content_hash(path))
            self._hashes[path] = known
        return known[1]

    def _plan_part(self, stage: Stage) -> dict:
        if self._plan_data is None:
            self._plan_data = tomllib.loads(self.plan.text)
        part = {}
        for section in stage.plan:
            value = {"file": self.plan.path.name, "text": self.plan.text} if section == PLAN_TEXT \
                else self._plan_data.get(section)
            part[section] = _digest(value)
        return part

    def _source_part(self, stage: Stage) -> dict:
        if module_file(self.source_root, stage.module) is None:
            raise FileNotFoundError(f"{self.source_root}: no source of stage module {stage.module}")
        sources = self.sources.closure(stage.module)
        paths = sources + (self.sources.templates(sources) if stage.decks else [])
        paths += [self.source_root.parent / name for name in stage.data]
        return {path.relative_to(self.source_root.parent).as_posix(): self._hash(path) for path in paths}

    def _ngspice_part(self) -> dict:
        if self._kit_part is None:
            from caswing.pool import version_line

            # The tree of every corner section, which is also every file the sweep decks load.
            deck = "".join(f'.lib "{self.kit.corner_lib}" {section}\n'
                           for section in sorted(set(self.kit.sections.values())))
            paths = self.kit.read_files(deck, self.build / "runs" / "deck")
            kit_files = {str(path): hashlib.sha256(kit_module.read_bytes(path)).hexdigest() for path in paths}
            self._kit_part = {"files": kit_files, "sections": dict(self.kit.sections),
                              "ngspice": version_line(self.kit)}
        return self._kit_part

    def parts(self, stage: Stage) -> dict:
        parts = {"stage": stage.name, "plan": self._plan_part(stage), "source": self._source_part(stage),
                 "selection": _digest(dataclasses.asdict(self.selection)) if stage.sliced else None}
        if stage.ngspice:
            parts["kit"] = self._ngspice_part()
        return parts

    def record_path(self, stage: Stage) -> Path:
        return self.folder / record_name(stage, self.plan, self.selection)

    def inputs(self, stage: Stage) -> dict | None:
        """The outputs of the stages that this one reads, with their hashes now, or None when one has no record."""
        table = {}
        for name in stage.reads:
            record = read_record(self.record_path(STAGES[name]))
            if record is None:
                return None
            for relative in record["outputs"]:
                table[relative] = self._hash(self.build / relative)
        return table

    # Running

    def _written(self, stage: Stage) -> dict[Path, tuple]:
        found = {}
        for name in stage.writes:
            target = self.build / name
            paths = [path for path in target.rglob("*") if path.is_file()] if target.is_dir() else [target]
            for path in paths:
                stamp = _stamp(path)
                if stamp is not None and not path.name.endswith(".part"):
                    found[path] = stamp
        return found

    def kept(self, stage: Stage, key: str, inputs: dict | None) -> dict | None:
        record = read_record(self.record_path(stage))
        if record is None or record["key"] != key or inputs is None or record["inputs"] != inputs:
            return None
        for relative, digest in record["outputs"].items():
            if digest is None or self._hash(self.build / relative) != digest:
                return None
        return record

    def stage(self, name: str, call, extra=None) -> bool:
        """Run the stage through call(module) unless its record shows it done; True when it ran.

        extra() gives what else the stage reads, such as files outside the build folder, with their hashes. It is
        called as the stage comes up, after the stages before it have written their files.
        """
        stage = STAGES[name]
        parts = self.parts(stage)
        if extra is not None:
            parts["extra"] = extra()
        key = _digest({"format": FORMAT, **parts})
        inputs = self.inputs(stage)
        record = self.kept(stage, key, inputs)
        if record is not None:
            count = len(record["outputs"])
            console.say(f"{stage.name}: unchanged, {count} output{'' if count == 1 else 's'} kept")
            if self.replay:
                for line in record["said"]:
                    console.say(line)
            return False

        # The old record goes first, so that a stage that stops part way leaves none behind.
        record_path = self.record_path(stage)
        record_path.unlink(missing_ok=True)
        before = self._written(stage)
        with console.listening() as said:
            call(importlib.import_module(stage.module))

        # A stage writes each file under a new name and renames it, so every file it wrote has a new stamp.
        outputs = {path.relative_to(self.build).as_posix(): self._hash(path)
                   for path, stamp in sorted(self._written(stage).items()) if before.get(path) != stamp}
        record = {"format": FORMAT, "stage": stage.name, "key": key, "parts": parts, "inputs": inputs,
                  "outputs": outputs, "said": said}
        with files.replacing(record_path) as stream:
            json.dump(record, stream, indent=1, sort_keys=True)
            stream.write("\n")
        return True
