"""Text from the kit's PDF documents. No PDF library is on the machine: the content streams are
inflated and their shown strings read in order."""

from __future__ import annotations

import re
import zlib

from . import StudyError


_PDF_TOKEN_RE = re.compile(rb"\((?:\\.|[^\\)])*\)|\[|\]|-?\d*\.?\d+|[A-Za-z*']+")
_PDF_ESCAPES = {b"n": "\n", b"r": "", b"t": " ", b"b": "", b"f": "", b"(": "(", b")": ")", b"\\": "\\"}


def _pdf_string(token: bytes) -> str:
    text = re.sub(rb"\\(\d{1,3})", lambda m: bytes([int(m[1], 8) & 255]), token[1:-1])
    return re.sub(rb"\\(.)", lambda m: _PDF_ESCAPES.get(m[1], m[1].decode("latin-1")).encode("latin-1"), text).decode("latin-1")


def pdf_text(data: bytes, where: str) -> tuple:
    """(text, pages with text) of a PDF whose fonts use literal strings. No PDF library is on the
    machine, so the content streams are inflated and their Tj and TJ strings read in order; a
    file that yields no text fails rather than reading as a document that says nothing."""
    if not data.startswith(b"%PDF"):
        raise StudyError(f"{where}: not a PDF")
    pages = []
    for head, body in re.findall(rb"<<(.*?)>>\s*stream\r?\n(.*?)\r?\nendstream", data, re.S):
        if b"FlateDecode" in head:
            try:
                body = zlib.decompress(body)
            except zlib.error:
                continue
        if b"BT" not in body:
            continue
        text = []
        for token in _PDF_TOKEN_RE.findall(body):
            if token.startswith(b"("):
                text.append(_pdf_string(token))
            elif token in (b"Td", b"TD", b"T*", b"Tm", b"ET", b"'"):
                text.append("\n")
            elif re.fullmatch(rb"-?\d*\.?\d+", token) and float(token) < -250:
                text.append(" ")
        page = "".join(text)
        if page.strip():
            pages.append(page)
    if not pages:
        raise StudyError(f"{where}: no text could be read from the PDF")
    return "\n".join(pages), len(pages)
