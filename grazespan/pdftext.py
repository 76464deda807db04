# PDF text with the standard library

import re
import zlib
from dataclasses import dataclass
from pathlib import Path

WHITESPACE = b"\x00\t\n\x0c\r "
DELIMITERS = b"()<>[]{}/%"
ESCAPES = {ord("n"): 10, ord("r"): 13, ord("t"): 9, ord("b"): 8, ord("f"): 12}
SHOW = {"Tj", "TJ", "'", '"'}
BREAK = {"Td", "TD", "T*", "Tm", "ET", "'", '"'}


class PdfError(ValueError):
    pass


@dataclass(frozen=True)
class Ref:
    number: int


class Name(str):
    pass


class Operator(str):
    pass


@dataclass
class Stream:
    head: dict
    raw: bytes
    number: int


@dataclass
class Page:
    number: int
    chunks: list

    @property
    def text(self):
        """The page's shown strings joined by single spaces."""
        return re.sub(r"\s+", " ", " ".join(self.chunks)).strip()

    @property
    def packed(self):
        """The page's text with every white space removed, for matching text that the layout split."""
        return re.sub(r"\s+", "", "".join(self.chunks))


# tokens and objects

class Lexer:
    def __init__(self, data, position=0, where="PDF"):
        self.data, self.position, self.where = data, position, where

    def fail(self, reason):
        raise PdfError(f"{self.where}: {reason} at byte {self.position}")

    def skip(self):
        data = self.data
        while self.position < len(data):
            byte = data[self.position]
            if byte in WHITESPACE:
                self.position += 1
            elif byte == ord("%"):
                end = data.find(b"\n", self.position)
                self.position = len(data) if end < 0 else end + 1
            else:
                return

    def token(self):
        """The next object or operator, or None at the end."""
        self.skip()
        data, start = self.data, self.position
        if start >= len(data):
            return None
        byte = data[start]
        if data.startswith(b"<<", start):
            self.position += 2
            return self.dictionary()
        if byte == ord("<"):
            end = data.find(b">", start)
            if end < 0:
                self.fail("unterminated hex string")
            digits = re.sub(rb"\s", b"", data[start + 1:end])
            if not re.fullmatch(rb"[0-9A-Fa-f]*", digits):
                self.fail("garbled hex string")
            self.position = end + 1
            return bytes.fromhex((digits + b"0" * (len(digits) % 2)).decode())
        if byte == ord("("):
            return self.literal()
        if byte == ord("["):
            self.position += 1
            items = []
            while True:
                self.skip()
                if self.position >= len(data):
                    self.fail("unterminated array")
                if data[self.position] == ord("]"):
                    self.position += 1
                    return self.references(items)
                items.append(self.token())
        if byte == ord("/"):
            end = start + 1
            while end < len(data) and data[end] not in WHITESPACE and data[end] not in DELIMITERS:
                end += 1
            self.position = end
            return Name(re.sub(rb"#([0-9A-Fa-f]{2})", lambda m: bytes([int(m.group(1), 16)]),
                               data[start + 1:end]).decode("latin-1"))
        if byte in b"])>":
            self.fail(f"unexpected {chr(byte)!r}")
        end = start
        while end < len(data) and data[end] not in WHITESPACE and data[end] not in DELIMITERS:
            end += 1
        if end == start:
            end += 1
        self.position = end
        word = data[start:end].decode("latin-1")
        if re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)", word):
            return float(word) if "." in word else int(word)
        if word == "true" or word == "false":
            return word == "true"
        if word == "null":
            return None
        return Operator(word)

    def literal(self):
        data, out, depth = self.data, bytearray(), 0
        position = self.position + 1
        while True:
            if position >= len(data):
                self.fail("unterminated string")
            byte = data[position]
            if byte == ord("\\"):
                position += 1
                following = data[position:position + 1]
                if not following:
                    self.fail("unterminated string")
                digits = re.match(rb"[0-7]{1,3}", data[position:position + 3])
                if digits:
                    out.append(int(digits.group(0), 8) & 0xFF)
                    position += len(digits.group(0))
                    continue
                if following in (b"\n", b"\r"):
                    position += 2 if data[position:position + 2] == b"\r\n" else 1
                    continue
                out.append(ESCAPES.get(following[0], following[0]))
                position += 1
                continue
            if byte == ord("("):
                depth += 1
            elif byte == ord(")"):
                if depth == 0:
                    self.position = position + 1
                    return bytes(out)
                depth -= 1
            out.append(byte)
            position += 1

    def dictionary(self):
        items = []
        while True:
            self.skip()
            if self.position >= len(self.data):
                self.fail("unterminated dictionary")
            if self.data.startswith(b">>", self.position):
                self.position += 2
                break
            items.append(self.token())
        items = self.references(items)
        if len(items) % 2:
            self.fail("dictionary with an odd number of entries")
        keys = items[0::2]
        if not all(isinstance(key, Name) for key in keys):
            self.fail("dictionary key that is not a name")
        return dict(zip(keys, items[1::2]))

    @staticmethod
    def references(items):
        """Fold 'N G R' triples into references."""
        folded = []
        for item in items:
            if (item == "R" and isinstance(item, Operator) and len(folded) >= 2
                    and type(folded[-1]) is int and type(folded[-2]) is int):
                generation = folded.pop()
                folded[-1] = Ref(folded[-1])
                del generation
            else:
                folded.append(item)
        return folded


class Document:
    """The indirect objects of a PDF file, read lazily by number."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.exists():
            raise PdfError(f"{self.path} is missing")
        self.data = self.path.read_bytes()
        if not self.data.startswith(b"%PDF-"):
            raise PdfError(f"{self.path} is not a PDF file: it does not start with %PDF-")
        self.offsets = {}
        for match in re.finditer(rb"(?<![0-9])(\d+)\s+(\d+)\s+obj\b", self.data):
            self.offsets[int(match.group(1))] = match.end()
        if not self.offsets:
            raise PdfError(f"{self.path} holds no objects")
        if b"/ObjStm" in self.data:
            raise PdfError(f"{self.path} keeps objects in object streams, which this reader does not read")
        self.cache = {}

    def fail(self, reason):
        raise PdfError(f"{self.path}: {reason}")

    def get(self, item):
        """An object, following a reference."""
        while isinstance(item, Ref):
            item = self.object(item.number)
        return item

    def object(self, number):
        if number in self.cache:
            return self.cache[number]
        if number not in self.offsets:
            self.fail(f"object {number} is referred to but not in the file")
        lexer = Lexer(self.data, self.offsets[number], f"{self.path}, object {number}")
        value = lexer.token()
        after = lexer.token() if isinstance(value, dict) else None
        if after == "stream":
            value = self.stream_of(number, value, lexer.position)
        self.cache[number] = value
        return value

    def stream_of(self, number, head, position):
        data = self.data
        if data.startswith(b"\r\n", position):
            position += 2
        elif data.startswith(b"\n", position) or data.startswith(b"\r", position):
            position += 1
        length = self.get(head.get("Length"))
        if type(length) is not int or length < 0 or position + length > len(data):
            self.fail(f"object {number}: stream length {length!r} does not fit the file")
        if not re.match(rb"\s*endstream", data[position + length:position + length + 20]):
            self.fail(f"object {number}: no endstream after its {length} bytes")
        return Stream(head, data[position:position + length], number)

    def decoded(self, item):
        stream = self.get(item)
        if not isinstance(stream, Stream):
            self.fail(f"expected a stream, found {type(stream).__name__}")
        filters = self.get(stream.head.get("Filter"))
        filters = [] if filters is None else filters if isinstance(filters, list) else [filters]
        data = stream.raw
        for name in filters:
            if name != "FlateDecode":
                self.fail(f"object {stream.number}: filter {name} is not read here")
            try:
                data = zlib.decompress(data)
            except zlib.error as error:
                self.fail(f"object {stream.number}: its FlateDecode stream does not inflate ({error})")
        return data

    def root(self):
        trailers = list(re.finditer(rb"trailer\s*<<", self.data))
        if trailers:
            head = Lexer(self.data, trailers[-1].end() - 2, f"{self.path}, trailer").token()
            if isinstance(head, dict) and isinstance(head.get("Root"), Ref):
                return self.get(head["Root"])
        for number in self.offsets:
            value = self.object(number)
            if isinstance(value, dict) and value.get("Type") == "Catalog":
                return value
        self.fail("no document catalog")

    def page_refs(self):
        """References of the pages in reading order."""
        pages, seen = [], set()

        def walk(item):
            if not isinstance(item, Ref) or item.number in seen:
                self.fail("the page tree is broken or loops")
            seen.add(item.number)
            node = self.get(item)
            if not isinstance(node, dict):
                self.fail(f"page tree node {item.number} is not a dictionary")
            if node.get("Type") == "Pages":
                for kid in self.get(node.get("Kids")) or []:
                    walk(kid)
            elif node.get("Type") == "Page":
                pages.append(item)
            else:
                self.fail(f"page tree node {item.number} is neither Pages nor Page")

        walk(self.root().get("Pages"))
        if not pages:
            self.fail("the page tree holds no page")
        return pages

    def inherited(self, page, key):
        node = page
        for _ in range(64):
            if key in node:
                return self.get(node[key])
            node = self.get(node.get("Parent"))
            if not isinstance(node, dict):
                return None
        self.fail("the page tree's parents loop")


# fonts

def unicode_map(text):
    """Code bytes to text from a ToUnicode CMap, and the code length in bytes."""
    spans = re.findall(r"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>", " ".join(
        re.findall(r"begincodespacerange(.*?)endcodespacerange", text, re.S)))
    widths = {len(low) // 2 for low, _ in spans}
    if len(widths) > 1:
        raise PdfError(f"mixed code lengths {sorted(widths)}")
    width = widths.pop() if widths else 1
    table = {}

    def target(hexes):
        return bytes.fromhex(hexes).decode("utf-16-be", errors="replace")

    for block in re.findall(r"beginbfchar(.*?)endbfchar", text, re.S):
        for code, value in re.findall(r"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>", block):
            table[int(code, 16)] = target(value)
    for block in re.findall(r"beginbfrange(.*?)endbfrange", text, re.S):
        for low, high, value in re.findall(r"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>\s*(<[0-9A-Fa-f]+>|\[[^\]]*\])",
                                           block):
            low, high = int(low, 16), int(high, 16)
            if value.startswith("["):
                for offset, item in enumerate(re.findall(r"<([0-9A-Fa-f]+)>", value)):
                    table[low + offset] = target(item)
            else:
                start = bytes.fromhex(value[1:-1])
                for offset in range(high - low + 1):
                    last = int.from_bytes(start[-2:], "big") + offset
                    table[low + offset] = (start[:-2] + last.to_bytes(2, "big")).decode("utf-16-be", errors="replace")
    return table, width


class Font:
    def __init__(self, document, name, item):
        font = document.get(item)
        if not isinstance(font, dict):
            document.fail(f"font {name} is not a dictionary")
        self.name = name
        if "ToUnicode" in font:
            text = document.decoded(font["ToUnicode"]).decode("latin-1")
            try:
                self.table, self.width = unicode_map(text)
            except PdfError as error:
                document.fail(f"font {name}: ToUnicode CMap: {error}")
        elif font.get("Subtype") == "Type0":
            document.fail(f"font {name} is a two-byte font with no ToUnicode map")
        else:
            # a simple font without a map: take its codes as Latin-1
            self.table, self.width = None, 1

    def text(self, data):
        if self.table is None:
            return data.decode("latin-1")
        codes = [int.from_bytes(data[index:index + self.width], "big") for index in range(0, len(data), self.width)]
        return "".join(self.table.get(code, "\ufffd") for code in codes)


# pages

def content_of(document, page):
    contents = document.get(page.get("Contents"))
    if contents is None:
        return b""
    items = contents if isinstance(contents, list) else [page["Contents"]]
    return b"\n".join(document.decoded(item) for item in items)


def fonts_of(document, page, number):
    resources = document.inherited(page, "Resources") or {}
    fonts = document.get(resources.get("Font")) or {}
    if not isinstance(fonts, dict):
        document.fail(f"page {number}: its font resources are not a dictionary")
    return {name: Font(document, name, item) for name, item in fonts.items()}


def page_chunks(document, page, number):
    """The strings a page shows, in order, one chunk for each run between text positionings."""
    fonts = fonts_of(document, page, number)
    lexer = Lexer(content_of(document, page), 0, f"{document.path}, page {number} content")
    chunks, current, operands, font = [], [], [], None
    while True:
        token = lexer.token()
        if token is None:
            break
        if not isinstance(token, Operator):
            operands.append(token)
            continue
        if token == "BI":
            # skip an inline image to its end marker
            end = re.compile(rb"\sEI(?=[\s]|$)").search(lexer.data, lexer.position)
            if end is None:
                lexer.fail("inline image without EI")
            lexer.position = end.end()
        elif token == "Tf":
            if len(operands) < 2 or operands[-2] not in fonts:
                lexer.fail(f"Tf names a font not in the page's resources: {operands[-2:]!r}")
            font = fonts[operands[-2]]
        if token in BREAK and current:
            chunks.append("".join(current))
            current = []
        if token in SHOW:
            if font is None:
                lexer.fail(f"{token} before any Tf")
            shown = operands[-1] if operands else None
            for item in shown if isinstance(shown, list) else [shown]:
                if isinstance(item, bytes):
                    current.append(font.text(item))
                elif not isinstance(item, (int, float)):
                    lexer.fail(f"{token} shows {item!r}")
        operands = []
    if current:
        chunks.append("".join(current))
    return chunks


def outline_title(document, item):
    title = document.get(item)
    if not isinstance(title, bytes):
        return None
    if title.startswith(b"\xfe\xff"):
        return title[2:].decode("utf-16-be", errors="replace")
    return title.decode("latin-1")


def read(path):
    """The pages of a PDF with their text, and its outline as (title, page number) in document order.

    Only what the kits' documents use is read (objects in the file body, Flate or unfiltered content
    streams, fonts mapped by their ToUnicode CMaps); anything else fails with the path and the reason.
    """
    document = Document(path)
    refs = document.page_refs()
    pages = [Page(index, page_chunks(document, document.get(ref), index)) for index, ref in enumerate(refs, 1)]
    numbers = {ref.number: index for index, ref in enumerate(refs, 1)}

    outline, seen = [], set()
    top = document.get(document.root().get("Outlines"))
    item = top.get("First") if isinstance(top, dict) else None
    stack = []
    while item is not None or stack:
        if item is None:
            item = stack.pop()
            continue
        if not isinstance(item, Ref) or item.number in seen:
            document.fail("the outline is broken or loops")
        seen.add(item.number)
        entry = document.get(item)
        destination = document.get(entry.get("Dest"))
        if destination is None and isinstance(document.get(entry.get("A")), dict):
            destination = document.get(document.get(entry["A"]).get("D"))
        target = destination[0] if isinstance(destination, list) and destination else None
        page = numbers.get(target.number) if isinstance(target, Ref) else None
        outline.append((outline_title(document, entry.get("Title")), page))
        if entry.get("Next") is not None:
            stack.append(entry["Next"])
        item = entry.get("First")
    return pages, outline
