"""OpenSTA's report_power leakage of a gate-level netlist, one input vector at a time.

One `sta` session reads the Liberty file and the netlist, and for each vector sets every input
port by set_case_analysis and reads the Leakage column of report_power's Total row, the figure a
user of the library reads. The session runs sta/adder_power.tcl and keeps its log as sta.log in
the work folder.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "adder_power.tcl"
TIMEOUT_S = 600

_PORT = re.compile(r"^[^\s=]+$")
_MESSAGE = re.compile(r"^(Error|Warning)")


class StaError(Exception):
    """OpenSTA did not run, complained, or gave no usable figure for every vector."""


def leakage_power_w(liberty: Path, verilog: Path, top: str, vectors: list[dict[str, int]],
                    work: Path) -> list[float]:
    """The leakage power in watts of `top` in each input vector, in the vectors' order."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vectors_path = work / "vectors.txt"
    output_path = work / "leakage_w.txt"
    log_path = work / "sta.log"
    vectors_path.write_text(vectors_text(vectors))
    output_path.unlink(missing_ok=True)

    # run one session
    env = dict(os.environ,
               FATHOM_STA_LIBERTY=str(Path(liberty).resolve()),
               FATHOM_STA_VERILOG=str(Path(verilog).resolve()),
               FATHOM_STA_TOP=top,
               FATHOM_STA_VECTORS=str(vectors_path.resolve()),
               FATHOM_STA_OUTPUT=str(output_path.resolve()))
    try:
        run = subprocess.run([sta, "-no_init", "-exit", str(SCRIPT)], cwd=work, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        log_path.write_text(_text(error.stdout))
        raise StaError(f"sta did not finish in {TIMEOUT_S} s; log {log_path}") from None
    except OSError as error:
        raise StaError(f"sta cannot run: {error}") from None
    log_path.write_text(run.stdout)

    # check its log
    messages = [line for line in run.stdout.splitlines() if _MESSAGE.match(line)]
    if run.returncode != 0:
        first = messages[0] if messages else "no Error line"
        raise StaError(f"sta exited with {run.returncode}: {first}; log {log_path}")
    if messages:
        raise StaError(f"sta printed {len(messages)} messages, the first: {messages[0]}; log {log_path}")
    if not output_path.exists():
        raise StaError(f"sta wrote no {output_path}; log {log_path}")
    return read_output(output_path.read_text(), len(vectors), str(output_path))


def vectors_text(vectors: list[dict[str, int]]) -> str:
    """The vectors file: one line `INDEX port=level ...` per vector, indices from 0."""
    if not vectors:
        raise StaError("no vectors")
    lines = []
    for index, vector in enumerate(vectors):
        if not vector:
            raise StaError(f"vector {index} sets no port")
        fields = [str(index)]
        for port, level in vector.items():
            if not _PORT.match(port):
                raise StaError(f"vector {index}: port name {port!r} has a space or '='")
            if type(level) is not int or level not in (0, 1):
                raise StaError(f"vector {index}: {port} = {level!r} is not 0 or 1")
            fields.append(f"{port}={level}")
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def read_output(text: str, count: int, name: str = "output") -> list[float]:
    """The leakage in watts on lines `INDEX LEAKAGE_W`, which must number 0 to count - 1 in order."""
    lines = text.splitlines()
    values = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            raise StaError(f"{name} line {number + 1} is not 'INDEX LEAKAGE_W': {line!r}")
        index = int(fields[0])
        if index != number:
            raise StaError(f"{name} line {number + 1} has index {index}, expected {number}")
        try:
            value = float(fields[1])
        except ValueError:
            raise StaError(f"{name} line {number + 1}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise StaError(f"{name} line {number + 1}: leakage {fields[1]} is not finite")
        values.append(value)
    if len(values) != count:
        raise StaError(f"{name} has {len(values)} lines for {count} vectors")
    return values


def _text(output) -> str:
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output
