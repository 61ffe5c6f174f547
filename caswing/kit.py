from __future__ import annotations

import os
import re
import shlex
import shutil
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
CORNER_SECTIONS = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"}


class KitError(Exception):
    pass


def _strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$(?=\s|$)|\s//", line, maxsplit=1)[0]


def _words(text: str, path: Path, number: int) -> list[str]:
    try:
        return shlex.split(text)
    except ValueError as error:
        raise KitError(f"{path}: line {number}: {error}") from None


def _read_text(path: Path) -> str:
    try:
        return path.read_bytes().decode("latin-1")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


# The include trees and kit files read while once_a_run() is open, each read and parsed once
_memo: dict | None = None


@contextmanager
def once_a_run():
    global _memo
    previous, _memo = _memo, {}
    try:
        yield
    finally:
        _memo = previous


def _remembered(key, make):
    if _memo is None:
        return make()
    if key not in _memo:
        _memo[key] = make()
    return _memo[key]


def read_bytes(path: Path) -> bytes:
    return _remembered(("bytes", Path(path)), lambda: Path(path).read_bytes())


def _read_once(path: Path) -> str:
    try:
        return read_bytes(path).decode("latin-1")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


def _dot_lines(text: str, path: Path):
    for number, raw in enumerate(text.splitlines(), 1):
        line = _strip_comment(raw).strip()
        if not line.startswith("."):
            continue
        keyword, *rest = line.split(None, 1)
        yield number, keyword.lower(), _words(rest[0] if rest else "", path, number)


def read_sections(path: Path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: file not found")

    sections: list[str] = []
    seen: set[str] = set()
    current = None
    opened_at = 0
    for number, keyword, arguments in _dot_lines(_read_text(path), path):
        if keyword == ".lib" and len(arguments) == 1:
            name = arguments[0]
            if current is not None:
                raise KitError(f"{path}: line {number}: section {name} opens inside section {current} "
                               f"(line {opened_at})")
            if name.lower() in seen:
                raise KitError(f"{path}: line {number}: section {name} appears twice")
            seen.add(name.lower())
            sections.append(name)
            current, opened_at = name, number
        elif keyword == ".lib" and not arguments:
            raise KitError(f"{path}: line {number}: .lib without a name")
        elif keyword == ".endl":
            if current is None:
                raise KitError(f"{path}: line {number}: .endl outside a section")
            if arguments and arguments[0].lower() != current.lower():
                raise KitError(f"{path}: line {number}: .endl {arguments[0]} closes section {current}")
            current = None

    if current is not None:
        raise KitError(f"{path}: section {current} (line {opened_at}) has no .endl")
    return sections


def _expand(text: str, variables: dict[str, str]) -> str:
    return re.sub(r"\$\{?(\w+)\}?", lambda match: variables.get(match.group(1), match.group(0)), text)


def _included(keyword: str, arguments: list[str]) -> tuple[str, str | None] | None:
    """The file and section that a .lib or .include line names, or None for any other line."""
    if keyword == ".lib" and len(arguments) >= 2:
        return arguments[0], arguments[1].lower()
    if keyword in (".include", ".inc") and arguments:
        return arguments[0], None
    return None


def _sectioned(text: str, path: Path, section: str | None):
    """The dot lines of a file with the section each lies in, and an error when the section named is missing."""
    current = None
    seen = section is None
    for number, keyword, arguments in _dot_lines(text, path):
        if keyword == ".lib" and len(arguments) == 1:
            current = arguments[0].lower()
            seen = seen or current == section
            continue
        if keyword == ".endl":
            current = None
            continue
        yield number, keyword, arguments, current
    if not seen:
        raise KitError(f"{path}: section {section} not found")


def section_parameter(path: Path, section: str, name: str) -> float | None:
    """The value that one section of a library file gives a parameter on its own .param line, or None."""
    path = Path(path)
    section = section.lower()
    found = None
    for number, keyword, arguments, current in _sectioned(_read_once(path), path, section):
        if keyword != ".param" or current != section:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", " ".join(arguments))
        if match and match.group(1).lower() == name.lower():
            try:
                found = float(match.group(2))
            except ValueError:
                raise KitError(f"{path}: line {number}: {name} {match.group(2)!r} is not a number") from None
    return found


def _defined_subcircuits(path: Path, section: str | None, variables: dict[str, str], names: dict[str, None],
                         read: set) -> None:
    depth = 0
    for number, keyword, arguments, current in _sectioned(_read_once(path), path, section):
        if current != section:
            continue

        # A subcircuit defined inside another is local to it, so only the outer ones are listed.
        if keyword == ".subckt" and arguments:
            if depth == 0:
                names[arguments[0]] = None
            depth += 1
            continue
        if keyword == ".ends":
            depth = max(depth - 1, 0)
            continue
        if depth:
            continue

        named = _included(keyword, arguments)
        if named is None:
            continue
        target, target_section = named

        # The kit's own includes lie beside the file that names them, where ngspice's sourcepath finds them too.
        included = Path(os.path.normpath(path.parent / _expand(target, variables)))
        if not included.is_file():
            raise KitError(f"{included}: file not found (included by {path}, line {number})")
        if (included, target_section) not in read:
            read.add((included, target_section))
            _defined_subcircuits(included, target_section, variables, names, read)


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    name: str
    root: Path
    models: Path
    corner_lib: Path
    spiceinit: Path
    sections: dict[str, str]

    def section(self, corner: str) -> str:
        try:
            return self.sections[corner]
        except KeyError:
            raise KitError(f"{self.corner_lib}: no section for corner {corner!r} "
                           f"(corners are {', '.join(self.sections)})") from None

    def subcircuits(self, corner: str) -> tuple[str, ...]:
        """The subcircuits that the corner's section of cornerMOSlv.lib defines, as the kit spells them."""
        section = self.section(corner)
        variables = {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}

        def listed() -> tuple[str, ...]:
            names: dict[str, None] = {}
            _defined_subcircuits(self.corner_lib, section.lower(), variables, names,
                                 {(self.corner_lib, section.lower())})
            return tuple(names)

        return _remembered(("subcircuits", self.corner_lib, section.lower()), listed)

    def env(self) -> dict[str, str]:
        env = dict(os.environ)
        env["PDK"] = self.name
        env["PDK_ROOT"] = str(self.pdk_root)
        env["OMP_NUM_THREADS"] = "1"
        return env

    def prepare_run_folder(self, folder: Path) -> None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")

    def read_files(self, deck_text: str, deck_dir: Path) -> list[Path]:
        deck_dir = Path(os.path.abspath(deck_dir))
        variables = {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}
        found: dict[Path, None] = {self.spiceinit: None}

        # .spiceinit, its sourcepath and OSDI loads
        sourcepath, loaded = _remembered(("spiceinit", self.spiceinit, self.pdk_root, self.name),
                                         self._read_spiceinit)
        found.update(dict.fromkeys(loaded))

        # OSDI loads of the deck itself
        deck_file = deck_dir / "deck.sp"
        for number, raw in enumerate(deck_text.splitlines(), 1):
            match = re.match(r"\s*(?:pre_)?osdi\s+(.+)$", _strip_comment(raw), re.IGNORECASE)
            if match:
                for word in _words(match.group(1), deck_file, number):
                    found[self._osdi_file(_expand(word, variables), deck_dir, deck_file)] = None

        # include tree
        scanned: set[tuple[Path, str | None]] = set()
        self._walk(self._includes(deck_text, deck_file, None, deck_dir, sourcepath), deck_dir, sourcepath, found,
                   scanned)
        return list(found)

    def _read_spiceinit(self) -> tuple[list[Path], list[Path]]:
        variables = {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}
        sourcepath: list[Path] = []
        loaded: list[Path] = []
        for number, raw in enumerate(_read_once(self.spiceinit).splitlines(), 1):
            line = _strip_comment(raw).strip()
            match = re.match(r"setc?s?\s+sourcepath\s*=\s*\((.*)\)\s*$", line)
            if match:
                entries: list[Path] = []
                for word in _words(match.group(1), self.spiceinit, number):
                    if word == "$sourcepath":
                        entries.extend(sourcepath)
                    else:
                        entries.append(Path(_expand(word, variables)))
                sourcepath = entries
            elif re.match(r"osdi\s", line):
                for word in _words(line[4:], self.spiceinit, number):
                    loaded.append(self._osdi_file(_expand(word, variables), self.spiceinit.parent, self.spiceinit))
        return sourcepath, loaded

    def _osdi_file(self, name: str, folder: Path, named_in: Path) -> Path:
        path = Path(os.path.normpath(folder / name))
        if not path.is_file():
            raise KitError(f"{path}: OSDI file not found (loaded by {named_in})")
        return path

    def _walk(self, includes: list, deck_dir: Path, sourcepath: list[Path], found: dict[Path, None],
              scanned: set) -> None:
        for item in includes:
            if isinstance(item, KitError):
                raise KitError(str(item))
            included, section = item
            found[included] = None
            if (included, section) not in scanned:
                scanned.add((included, section))
                tree = _remembered(("includes", included, section, deck_dir, tuple(sourcepath)),
                                   lambda: self._includes(None, included, section, deck_dir, sourcepath))
                self._walk(tree, deck_dir, sourcepath, found, scanned)

    def _includes(self, text: str | None, path: Path, section: str | None, deck_dir: Path,
                  sourcepath: list[Path]) -> list:
        """The files that one file includes, in order, with the section of each, and the error that ends it."""
        # An error is kept in its place in the list, so that a walk from the memo raises it where a walk of the
        # file would have.
        includes: list = []
        try:
            # ngspice 45 opens the includes of every section of a library file, not only the one named,
            # so all of them go into the key.
            lines = _sectioned(_read_once(path) if text is None else text, path, section)
            for number, keyword, arguments, _ in lines:
                named = _included(keyword, arguments)
                if named is None:
                    continue
                target, target_section = named
                includes.append((self._locate(target, path, number, deck_dir, sourcepath), target_section))
        except KitError as error:
            includes.append(error)
        return includes

    @staticmethod
    def _locate(name: str, including: Path, number: int, deck_dir: Path, sourcepath: list[Path]) -> Path:
        # ngspice 45 tries the deck's folder and the sourcepath before the including file's own folder.
        if os.path.isabs(name):
            candidates = [Path(name)]
        else:
            candidates = [folder / name for folder in (deck_dir, *sourcepath, including.parent)]
        for candidate in candidates:
            candidate = Path(os.path.normpath(candidate))
            if candidate.is_file():
                return candidate
        raise KitError(f"{name}: file not found (included by {including}, line {number}; "
                       f"looked in {', '.join(str(c.parent) for c in candidates)})")


def find_kit(pdk_root: str | Path | None = None, name: str = KIT_NAME) -> Kit:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("$PDK_ROOT: not set and no PDK root given")
    pdk_root = Path(os.path.abspath(pdk_root))
    if not pdk_root.is_dir():
        raise KitError(f"{pdk_root}: PDK root not found")
    root = pdk_root / name
    if not root.is_dir():
        raise KitError(f"{root}: kit {name} not found")

    ngspice = root / "libs.tech" / "ngspice"
    models = ngspice / "models"
    corner_lib = models / "cornerMOSlv.lib"
    spiceinit = ngspice / ".spiceinit"
    if not spiceinit.is_file():
        raise KitError(f"{spiceinit}: file not found")

    # Only the exact names are corners; mos_tt_mismatch, mos_tt_stat, mos_sf and the like are skipped.
    # Each corner takes its section as the kit spells it.
    present = {section.lower(): section for section in read_sections(corner_lib)}
    missing = [section for section in CORNER_SECTIONS.values() if section not in present]
    if missing:
        raise KitError(f"{corner_lib}: section {', '.join(missing)} not found")
    sections = {corner: present[section] for corner, section in CORNER_SECTIONS.items()}

    return Kit(pdk_root=pdk_root, name=name, root=root, models=models, corner_lib=corner_lib,
               spiceinit=spiceinit, sections=sections)
