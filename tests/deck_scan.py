import ast
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A Python string under benches/ may hold .param and .include lines, V and I sources and plain
# data (compose and let lines, and a .nodeset of node voltages read from an earlier run), and
# nothing else of a deck. These are what the scan looks for.
DOT_COMMANDS = {"ac", "control", "dc", "disto", "end", "endc", "ends", "four", "fourier", "func",
                "global", "ic", "if", "lib", "meas", "measure", "model", "noise", "op",
                "option", "options", "plot", "print", "probe", "pz", "save", "sens", "subckt",
                "temp", "tf", "tran"}
CONTROL_COMMANDS = {"ac", "alter", "altermod", "dc", "meas", "noise", "op", "plot", "print", "run",
                    "save", "tran", "write", "wrdata"}
ELEMENTS = "RCLXNMABEGFHKDQJSWTUY"
DATA = ("compose", "let")
PLACEHOLDER = "\x00"  # stands for each replacement field of an f-string
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?$", re.IGNORECASE)


def cell_names():
    """Subcircuits of spice/ and the kit buffer, in lower case."""
    names = {"bufx2_asap7_75t_r"}
    pattern = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)
    for path in (ROOT / "spice").glob("*.sp"):
        names.update(match.group(1).lower() for match in pattern.finditer(path.read_text()))
    return names


CELLS = cell_names()


# words of messages and labels that no instance line holds
ENGLISH = {"a", "an", "and", "are", "as", "at", "be", "by", "does", "for", "from", "has", "is",
           "no", "not", "of", "or", "than", "the", "to", "with"}


def spice_like(words):
    """Whether the tokens after an instance name carry a value, a model or a connection list,
    and no English."""
    if any(word.lower() in ENGLISH or re.search(r"[,;:|]$|^\|$", word) for word in words):
        return False
    last = words[-1].lower()
    for word in words[1:]:
        if ("=" in word.strip("=") or word.startswith(("{", "["))
                or re.match(r"^\w+\(", word)):
            return True
    return (NUMBER.match(last) is not None or last == PLACEHOLDER or last in CELLS
            or re.match(r"^[np]mos_\w+$", last) is not None)


def kind(line, alone=False):
    """What of a deck a line of a string holds, or None. alone marks a string of one word, such
    as "run" or "noise", which is more often a key or a label than a command."""
    words = line.split()
    if not words or words[0] in DATA:
        return None
    first = words[0]
    if first.startswith(".") and first[1:].lower() in DOT_COMMANDS:
        return "dot command"
    if (first.lower() in CONTROL_COMMANDS and not alone
            and not any(word.lower() in ENGLISH for word in words)):
        return "control command"
    if len(words) >= 3 and first[0] not in "VvIi" and spice_like(words):
        if first[0].upper() in ELEMENTS and re.fullmatch(r"\w+", first.replace(PLACEHOLDER, "x")):
            return "instance"
        if first.startswith(PLACEHOLDER):
            return "instance"
    return None


def _skipped(tree):
    """Strings that are never deck text: docstrings, messages raised or printed, assertions,
    comparisons and the parts of an f-string, which is read as a whole."""
    skip = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            if (node.body and isinstance(node.body[0], ast.Expr)
                    and isinstance(node.body[0].value, ast.Constant)):
                skip.add(id(node.body[0].value))
        printed = (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                   and node.func.id == "print")
        if isinstance(node, (ast.Raise, ast.Assert, ast.Compare)) or printed:
            skip.update(id(child) for child in ast.walk(node))
        elif isinstance(node, ast.JoinedStr):
            skip.update(id(child) for child in ast.walk(node) if child is not node)
    return skip


def literals(source):
    """(line number, text) of every string literal of Python source that the scan reads."""
    tree = ast.parse(source)
    skip = _skipped(tree)
    for node in ast.walk(tree):
        if id(node) in skip:
            continue
        if isinstance(node, ast.JoinedStr):
            yield node.lineno, "".join(part.value if isinstance(part, ast.Constant) else PLACEHOLDER
                                       for part in node.values)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            yield node.lineno, node.value


def deck_text(path):
    """Every line of a string literal in a Python file that holds deck text, as
    (line number, kind, line)."""
    found = []
    for lineno, text in literals(Path(path).read_text()):
        alone = len(text.split()) == 1
        for line in text.splitlines():
            line = line.strip()
            found_kind = kind(line, alone)
            if found_kind:
                found.append((lineno, found_kind, line.replace(PLACEHOLDER, "{}")))
    return sorted(found)
