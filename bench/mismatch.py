#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py          seeded threshold mismatch on a netlist copy
# ---------------------------------------------------------------------------
"""usage: mismatch.py --seed N --netlist FILE [--level FILE ...] --top FILE
                   --out FILE [--draws FILE] [--sigma V] [--only REGEX]

Writes one flat file of subcircuits and top elements in which every
subcircuit instance has its own copy of its definition, and every
transistor carries delvtrand = sigma / sqrt(nfin * nf * m) times a normal
draw. The draw of a device depends only on the seed and the device's
instance path, so a seed repeats exactly and unrelated edits do not move
it. --sigma is the threshold sigma of one fin in volts (0.015), and 0
writes the copy without draws. --only limits the draws to the devices
whose instance path (xdll.xstage1.n7) it matches. Definitions in
--netlist come before those of a level file or its includes, so the
netlist under test is the one used.
"""

import argparse
import ast
import math
import operator
import random
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def evaluate(text, params, where):
    """Value of a number or a {braced} expression of numbers and known parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = number(text)
    if plain is not None:
        return plain
    spelled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])\b",
                     lambda m: repr(number(m.group(0))), text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise NetlistError(f"{where}: '{node.id}' is not a known parameter in '{text}'")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"{where}: cannot evaluate '{text}'")

    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot evaluate '{text}'") from None
    return walk(tree)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

class Line:
    def __init__(self, text, where):
        self.text = text
        self.where = where

    @property
    def tokens(self):
        return split(self.text, self.where)


class Subckt:
    def __init__(self, name, header, where):
        self.name = name
        self.header = header
        self.where = where
        self.body = []


def split(text, where):
    """Whitespace tokens, with braces and parentheses kept whole and 'a = b' joined."""
    tokens, current, depth = [], "", 0
    for char in text:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced brackets")
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise NetlistError(f"{where}: unbalanced brackets")
    if current:
        tokens.append(current)
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def logical_lines(path):
    """Lines with comments removed and continuations joined, each with its file and line."""
    lines = []
    for index, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r"\s\$|^\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: continuation without a line")
            lines[-1].text += " " + stripped[1:].strip()
        else:
            lines.append(Line(stripped, f"{path}:{index}"))
    return lines


def split_call(tokens):
    """Nodes, model or subcircuit name, and name=value pairs of an element line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    pairs = [token.split("=", 1) for token in tokens[1:] if "=" in token]
    return positional[:-1], positional[-1] if positional else None, [(k.lower(), v) for k, v in pairs]


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.globals = []
        self.read = set()

    def load(self, path):
        path = Path(path).resolve()
        if path in self.read:
            return
        if not path.is_file():
            raise NetlistError(f"no file {path}")
        self.read.add(path)
        current = None
        for line in logical_lines(path):
            word = line.text.split()[0].lower()
            if word == ".subckt":
                if current:
                    raise NetlistError(f"{line.where}: .subckt inside .subckt {current.name}")
                tokens = line.tokens
                if len(tokens) < 2:
                    raise NetlistError(f"{line.where}: .subckt without a name")
                current = Subckt(tokens[1].lower(), line, line.where)
            elif word == ".ends":
                if not current:
                    raise NetlistError(f"{line.where}: .ends without .subckt")
                self.subckts.setdefault(current.name, current)
                current = None
            elif word == ".include" or word == ".inc":
                if current:
                    raise NetlistError(f"{line.where}: .include inside .subckt {current.name}")
                target = line.text.split(None, 1)[1].strip().strip("'\"")
                self.load(path.parent / target)
            elif current:
                current.body.append(line)
            elif word in (".param", ".model", ".global", ".func", ".option", ".options", ".temp", ".lib"):
                self.globals.append(line)
            elif word == ".end":
                pass
            else:
                raise NetlistError(f"{line.where}: element '{line.text.split()[0]}' outside a subcircuit")
        if current:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

class Writer:
    def __init__(self, netlist, seed, sigma, only):
        self.netlist = netlist
        self.seed = seed
        self.sigma = sigma
        self.only = only
        self.copies = []
        self.draws = []
        self.count = 0

    def draw(self, path):
        return random.Random(f"kinphase/{self.seed}/{path}").gauss(0.0, 1.0)

    def transistor(self, line, params, prefix):
        tokens = line.tokens
        nodes, model, pairs = split_call(tokens)
        if model is None or not nodes:
            raise NetlistError(f"{line.where}: transistor without nodes or model")
        values = dict(pairs)
        if "delvtrand" in values:
            raise NetlistError(f"{line.where}: transistor already carries delvtrand")
        if "nfin" not in values:
            raise NetlistError(f"{line.where}: transistor without nfin")
        nfin = evaluate(values["nfin"], params, line.where)
        fingers = evaluate(values["nf"], params, line.where) if "nf" in values else 1.0
        parallel = evaluate(values["m"], params, line.where) if "m" in values else 1.0
        if min(nfin, fingers, parallel) <= 0:
            raise NetlistError(f"{line.where}: nfin, nf and m must be positive")
        path = prefix + tokens[0].lower()
        if self.sigma == 0 or (self.only and not self.only.search(path)):
            return line.text
        sigma = self.sigma / math.sqrt(nfin * fingers * parallel)
        shift = sigma * self.draw(path)
        self.draws.append((path, model, nfin, fingers, parallel, sigma, shift))
        return f"{line.text} delvtrand={shift:.6e}"

    def instance(self, line, params, prefix):
        tokens = line.tokens
        nodes, name, pairs = split_call(tokens)
        if name is None or name.lower() not in self.netlist.subckts:
            raise NetlistError(f"{line.where}: no subcircuit '{name}'")
        definition = self.netlist.subckts[name.lower()]
        inner = self.defaults(definition, params)
        for key, value in pairs:
            inner[key] = evaluate(value, params, line.where)
        self.count += 1
        copy = f"{definition.name}_{self.count}"
        self.expand(definition, inner, prefix + tokens[0].lower() + ".", copy)
        return " ".join([tokens[0], *nodes, copy, *(f"{key}={value}" for key, value in pairs)])

    def defaults(self, definition, params):
        inner = dict(params)
        for token in definition.header.tokens[2:]:
            if token.lower() == "params:":
                continue
            if "=" in token:
                key, value = token.split("=", 1)
                inner[key.lower()] = evaluate(value, params, definition.where)
        return inner

    def element(self, line, params, prefix):
        letter = line.text[0].lower()
        if letter in "mn":
            return self.transistor(line, params, prefix)
        if letter == "x":
            return self.instance(line, params, prefix)
        return line.text

    def expand(self, definition, params, prefix, copy):
        header = definition.header.tokens
        body = [self.element(line, params, prefix) for line in definition.body]
        self.copies.append("\n".join([" ".join([".subckt", copy, *header[2:]]), *body, f".ends {copy}", ""]))


def global_params(lines, where):
    params = {}
    for line in lines:
        tokens = line.tokens
        if tokens[0].lower() != ".param":
            continue
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                try:
                    params[key.lower()] = evaluate(value, params, line.where)
                except NetlistError:
                    pass
    return params


def main():
    parser = argparse.ArgumentParser(description="seeded threshold mismatch on a netlist copy")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma", type=float, default=0.015)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--level", action="append", default=[])
    parser.add_argument("--header", help="file whose .param lines give values such as wire and cscale")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--draws")
    parser.add_argument("--only", type=re.compile)
    args = parser.parse_args()
    if args.sigma < 0:
        parser.error("--sigma must not be negative")

    try:
        netlist = Netlist()
        netlist.load(args.netlist)
        for level in args.level:
            netlist.load(level)
        params = global_params(logical_lines(args.header), args.header) if args.header else {}
        params |= global_params(netlist.globals, args.netlist)

        writer = Writer(netlist, args.seed, args.sigma, args.only)
        top = []
        for line in logical_lines(args.top):
            if line.text.startswith("."):
                raise NetlistError(f"{line.where}: the top file holds elements only")
            top.append(writer.element(line, params, ""))
    except NetlistError as error:
        sys.exit(f"mismatch.py: {error}")

    heading = f"* threshold mismatch, seed {args.seed}, {args.sigma * 1e3:g} mV for one fin"
    body = [heading, *(line.text for line in netlist.globals), "", *writer.copies, *top, ""]
    Path(args.out).write_text("\n".join(body))
    if args.draws:
        rows = ["path model nfin nf m sigma_v delvtrand_v"]
        rows += [f"{p} {mo} {n:g} {f:g} {m:g} {s:.6e} {d:.6e}" for p, mo, n, f, m, s, d in writer.draws]
        Path(args.draws).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
