# ----------------------------------------------------------------------
# fingers.py   Single-finger instances grouped into devices
# ----------------------------------------------------------------------

import ast
import operator
import re
from dataclasses import dataclass

from . import kit

# xschem writes the fingers of a bus instance M1[3:0] as XM1[3] to XM1[0]
INSTANCE = re.compile(r"^X(M\d+)(\[\d+\])?$", re.IGNORECASE)
BUS_LINE = re.compile(r"^(X)(M\d+)\[(\d+)\](?=\s)", re.IGNORECASE | re.MULTILINE)
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
ENDS     = re.compile(r"^\.ends\b", re.IGNORECASE)
MODELS   = {"sky130_fd_pr__nfet_01v8": kit.NFET, "sky130_fd_pr__pfet_01v8": kit.PFET}
SHARED   = ("model", "drain", "gate", "source", "bulk", "w", "l")
TOKEN    = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")


class FingerError(ValueError):
    """A schematic netlist whose devices are not drawn one finger per instance."""


@dataclass
class Finger:
    instance:   str
    device:     str
    model:      str
    drain:      str
    gate:       str
    source:     str
    bulk:       str
    parameters: dict

    @property
    def w(self):
        return self.number("W")

    @property
    def l(self):
        return self.number("L")

    def number(self, name):
        """Parameter NAME, its expression evaluated at this finger's W and L."""
        if name not in self.parameters:
            raise FingerError(f"instance {self.instance} has no {name}=")
        values = {}
        if name not in ("W", "L"):
            values = {"W": self.w, "L": self.l}
        return evaluate(self.parameters[name], values, f"{name} of {self.instance}")


# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, values, what):
    """A plain number or a quoted arithmetic expression of VALUES."""
    expression = text.strip().strip("'").strip("{}")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise FingerError(f"{what} is '{text}', which is not an expression") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return float(values[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise FingerError(f"{what} is '{text}', which holds more than numbers, W, L and + - * /")

    return walk(tree)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def joined(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters(words, instance):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise FingerError(f"instance {instance} has '{word}' where a parameter belongs")
        found[name] = value.strip("'\"")
    return found


def subckt_lines(text, cell):
    """The lines of subcircuit CELL, without comments."""
    body = None
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == cell.lower():
            if body is not None:
                raise FingerError(f"the netlist holds subcircuit {cell} twice")
            body = []
            continue
        if body is not None and ENDS.match(line):
            return body
        if body is not None:
            body.append(line)
    if body is None:
        raise FingerError(f"the netlist has no subcircuit {cell}")
    raise FingerError(f"subcircuit {cell} has no .ends")


def devices(text, cell="ota"):
    """The kit devices of CELL by number, each a list of its fingers.

    Every instance must be one finger (nf=1, no m or mult above 1), and
    the fingers of one device must share model, nets, W and L.
    """
    found = {}
    seen = set()
    for line in subckt_lines(text, cell):
        words = TOKEN.findall(line)
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        instance = positional[0]
        match = INSTANCE.match(instance)
        if not match:
            raise FingerError(f"instance {instance} is not named XM<number> or XM<number>[<index>]")
        if len(positional) != 6:
            raise FingerError(f"instance {instance} does not have four nets and a model")
        if instance.lower() in seen:
            raise FingerError(f"instance {instance} appears twice")
        seen.add(instance.lower())
        drain, gate, source, bulk, model = positional[1:]
        if model not in MODELS:
            raise FingerError(f"instance {instance} has model {model}, which is not a 1.8 V kit transistor")
        finger = Finger(instance, match.group(1).upper(), MODELS[model], drain, gate, source, bulk,
                        parameters(words[len(positional):], instance))
        if finger.parameters.get("nf") != "1":
            raise FingerError(f"instance {instance} has nf={finger.parameters.get('nf')}, not one finger")
        for multiplier in ("m", "mult"):
            if finger.parameters.get(multiplier, "1") != "1":
                raise FingerError(f"instance {instance} has {multiplier}={finger.parameters[multiplier]}")
        fingers = found.setdefault(finger.device, [])
        if fingers:
            first = fingers[0]
            for key in SHARED:
                if getattr(first, key) != getattr(finger, key):
                    raise FingerError(f"instance {instance} has {key} {getattr(finger, key)}, while "
                                      f"the other fingers of {finger.device} have {getattr(first, key)}")
        fingers.append(finger)
    if not found:
        raise FingerError(f"subcircuit {cell} has no devices")
    return dict(sorted(found.items(), key=lambda item: int(item[0][1:])))


# ----------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------

# ngspice reads @device[parameter] up to the first bracket, so a finger
# named XM1[3] cannot be probed. Probe decks rename it XM1_3.
def probe_deck(deck):
    return BUS_LINE.sub(r"\1\2_\3", deck)


def probe_name(instance):
    return instance.replace("[", "_").replace("]", "").lower()


def quantity_sum(path, fingers, quantity):
    """An ngspice expression of QUANTITY summed over FINGERS under PATH."""
    terms = [kit.device_quantity(f"{path}.{probe_name(finger.instance)}", finger.model, quantity)
             for finger in fingers]
    return " + ".join(terms)
