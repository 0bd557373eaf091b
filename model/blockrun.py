"""Block runs for the model bench: a project deck run at the sign-off corner.

The model bench is a `command` bench of signoff/habiq.toml: signoff gives it
$SIGNOFF_HEADER (the corner's models, options, temperature and vdd) and
$SIGNOFF_NETLIST (the cells it lists: the extracted habiq_core, the habiq_ea
and habiq_bias schematics). A deck here is written as signoff's own decks are
(title line, `.include $ROOT/...`, `.param`, a control block), and is turned
into a runnable deck the way signoff turns its decks: the header and the
cells' netlist first, the deck's own includes of those cells dropped, every
other `.include $ROOT/...` read in (nested ones too), and the `.param` values
that the model sets replaced. ngspice runs it in batch, one thread, in the
run's folder; a failed run, an error line or a missing figure raises.
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_FILES = ("cells/habiq_core.sp", "cells/habiq_ea.sp", "cells/habiq_bias.sp")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(RuntimeError):
    """A block run that failed or printed less than it must."""


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path


def setting_from_env(env: dict[str, str] | None = None) -> Setting:
    env = dict(os.environ if env is None else env)
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
    if missing:
        raise RunError("model bench: not run by signoff (missing " + ", ".join(missing) + ")")
    s = Setting(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))
    for p in (s.header, s.netlist):
        if not p.is_file():
            raise RunError(f"model bench: {p.name} is missing")
    return s


def _read_in(path: Path, seen: tuple[Path, ...] = ()) -> list[str]:
    if path in seen:
        raise RunError(f"{path.name}: includes itself")
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE.match(line)
        if m:
            rel = m.group(1)
            if rel in CELL_FILES:
                out.append(f"* {rel}: from the cells' netlist")
                continue
            inc = ROOT / rel
            if not inc.is_file():
                raise RunError(f"{path.name}: included file {rel} is missing")
            out.append(f"* read in: {rel}")
            out.extend(_read_in(inc, seen + (path,)))
        else:
            out.append(line)
    return out


def set_params(lines: list[str], params: dict[str, float | str]) -> list[str]:
    """Replace name=value in the deck's .param lines; each name must be found once."""
    found = {k: 0 for k in params}
    out = []
    for line in lines:
        if line.lstrip().lower().startswith(".param"):
            for k, v in params.items():
                pat = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(k)}\s*=\s*(\{{[^}}]*\}}|[^\s]+)")
                line, n = pat.subn(f"{k}={v}", line)
                found[k] += n
        out.append(line)
    bad = [k for k, n in found.items() if n != 1]
    if bad:
        raise RunError("deck parameters not found exactly once: " + ", ".join(bad))
    return out


def build_deck(deck: Path, setting: Setting, params: dict[str, float | str] | None = None) -> str:
    lines = _read_in(deck)
    title, body = lines[0], lines[1:]
    body = set_params(body, params or {})
    head = [title, f"* {deck.relative_to(ROOT)} at the sign-off corner, built by model/blockrun.py",
            f".include {setting.header}", f".include {setting.netlist}"]
    return "\n".join(head + body) + "\n"


def run(deck: str, name: str, setting: Setting, params: dict[str, float | str] | None = None,
        timeout_s: float = 1800) -> str:
    """Run one deck; returns ngspice's output (stdout and stderr)."""
    text = build_deck(ROOT / deck, setting, params)
    sp = setting.folder / f"{name}.sp"
    sp.write_text(text)
    try:
        r = subprocess.run(["ngspice", "-b", sp.name], cwd=setting.folder, capture_output=True,
                           text=True, timeout=timeout_s)
    except FileNotFoundError as e:
        raise RunError("ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise RunError(f"{name}: ngspice ran past {timeout_s:.0f} s") from e
    log = r.stdout + r.stderr
    (setting.folder / f"{name}.log").write_text(log)
    if r.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {r.returncode} (see {name}.log)")
    bad = [l for l in log.splitlines()
           if re.match(r"\s*error\b", l, re.IGNORECASE) or "interrupted" in l.lower()]
    if bad:
        raise RunError(f"{name}: {bad[0].strip()}")
    return log


def figures(log: str, names: list[str], run_name: str) -> dict[str, float]:
    """The 'name = number' lines a deck printed; every name must be there once."""
    got: dict[str, list[float]] = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            got.setdefault(m.group(1), []).append(float(m.group(2)))
    out = {}
    for n in names:
        v = got.get(n, [])
        if len(v) != 1:
            raise RunError(f"{run_name}: figure {n} printed {len(v)} times, not once")
        out[n] = v[0]
    return out


def tagged(log: str, tag: str, width: int, run_name: str) -> list[list[float]]:
    """Lines 'TAG v1 v2 ...' (echo) with width numbers each."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                vals = [float(x) for x in parts[1:]]
            except ValueError as e:
                raise RunError(f"{run_name}: unparsed line: {line.strip()}") from e
            if len(vals) != width:
                raise RunError(f"{run_name}: line with {len(vals)} numbers, not {width}: {line.strip()}")
            rows.append(vals)
    if not rows:
        raise RunError(f"{run_name}: no {tag} lines")
    return rows
