import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sabl import cdl

STYLES = ("n-type", "p-type", "static", "flip-flop")
CLOCKED = ("n-type", "p-type")
FLIP_FLOP = "flip-flop"
STATE = ("IQ", "IQN")
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([&|!^()]))")


class FunctionError(Exception):
    pass


# EXPRESSIONS
def python_expression(text, names):
    """Liberty-style boolean text (& | ! ^ and parentheses) as a Python expression over names."""
    pieces = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read '{text[position:].strip()}' in '{text}'")
        name, symbol = match.groups()
        if name:
            if name not in names:
                raise FunctionError(f"'{text}' names {name}, which is not an input of the cell")
            pieces.append(f"state[{name!r}]")
        else:
            pieces.append({"&": " and ", "|": " or ", "!": " not ", "^": " != "}.get(symbol, symbol))
        position = match.end()
    if not pieces:
        raise FunctionError("empty expression")
    python = "".join(pieces).strip()
    try:
        compile(python, "<expression>", "eval")
    except SyntaxError:
        raise FunctionError(f"cannot read '{text}'") from None
    return python


class Expression:
    def __init__(self, text, names):
        self.text = text
        self.code = compile(python_expression(text, names), "<expression>", "eval")

    def __call__(self, state):
        return bool(eval(self.code, {"__builtins__": {}}, {"state": state}))


# ARCS
@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str
    edges: tuple          # output edges the arc times: "fall", "rise"
    side_states: tuple    # each a tuple of (port, level) for the other inputs


def state_text(state):
    return " ".join(f"{port}={level}" for port, level in state)


class CellFunction:
    def __init__(self, cell, ports, description):
        self.cell = cell
        self.ports = ports
        self.style = description.get("style")
        if self.style not in STYLES:
            raise FunctionError(f"{cell}: style must be one of {', '.join(STYLES)}")
        self.inputs = [port for port, direction in ports.items() if direction == "I"]
        self.outputs = [port for port, direction in ports.items() if direction == "O"]
        self.clock = description.get("clock")
        if self.style == FLIP_FLOP:
            self.read_flip_flop(description)
            return
        if self.style in CLOCKED:
            if self.clock not in self.inputs:
                article = "an" if self.style == "n-type" else "a"
                raise FunctionError(f"{cell}: {article} {self.style} cell needs its clock input named, "
                                    f"one of {', '.join(self.inputs)}")
            table = description.get("branches", {})
        else:
            if self.clock is not None:
                raise FunctionError(f"{cell}: a static cell has no clock")
            table = description.get("functions", {})
        self.data = [port for port in self.inputs if port != self.clock]
        if set(table) != set(self.outputs):
            raise FunctionError(f"{cell}: logic is given for {', '.join(sorted(table)) or 'no output'}, "
                                f"the schematic's outputs are {', '.join(self.outputs)}")
        self.texts = dict(table)
        self.logic = {output: Expression(text, self.data) for output, text in table.items()}
        if "legal" not in description:
            raise FunctionError(f"{cell}: no legal expression")
        self.legal_text = description["legal"]
        self.legal = Expression(self.legal_text, self.data)
        if self.style in CLOCKED:
            self.check_branches()
        self.read_pairs(description)

    def read_pairs(self, description):
        for key in ("mirrored", "judged"):
            pairs = [tuple(pair) for pair in description.get(key, [])]
            for pair in pairs:
                if len(pair) != 2:
                    raise FunctionError(f"{self.cell}: a {key} entry is two nets, got {list(pair)}")
            setattr(self, key, pairs)

    # FLIP-FLOP
    # The ff group's state IQ and IQN takes next_state at the clocked_on edge; each output is written
    # on the clock and that state.
    def read_flip_flop(self, description):
        if self.clock not in self.inputs:
            raise FunctionError(f"{self.cell}: a flip-flop needs its clock input named, "
                                f"one of {', '.join(self.inputs)}")
        self.data = [port for port in self.inputs if port != self.clock]
        table = description.get("functions", {})
        if set(table) != set(self.outputs):
            raise FunctionError(f"{self.cell}: logic is given for {', '.join(sorted(table)) or 'no output'}, "
                                f"the schematic's outputs are {', '.join(self.outputs)}")
        self.texts = dict(table)
        self.logic = {output: Expression(text, self.inputs + list(STATE)) for output, text in table.items()}
        for key in ("clocked_on", "next_state", "legal"):
            if key not in description:
                raise FunctionError(f"{self.cell}: no {key} expression")
        self.clocked_on = Expression(description["clocked_on"], [self.clock])
        self.next_state = Expression(description["next_state"], self.data)
        self.legal_text = description["legal"]
        self.legal = Expression(self.legal_text, self.data)
        self.read_pairs(description)
        self.check_flip_flop()

    def check_flip_flop(self):
        """The characteriser's schedule samples on the falling clock edge and times RZ outputs that rise
        after the rising edge, so a flip-flop is refused in any other form."""
        if self.sampling_edge != "fall":
            raise FunctionError(f"{self.cell}: clocked_on '{self.clocked_on.text}' samples at the rising edge of "
                                f"{self.clock}; the flip-flop's schedule samples at the falling edge")
        for output in self.outputs:
            for state in self.legal_states():
                for value in (0, 1):
                    held = dict(state, IQ=value, IQN=1 - value, **{self.clock: 0})
                    if self.level(output, held):
                        raise FunctionError(f"{self.cell}: {output} = '{self.texts[output]}' is high while "
                                            f"{self.clock} is low; a flip-flop's outputs return to the spacer")
            if not any(self.level(output, self.clocked(state, 1)) for state in self.legal_states()):
                raise FunctionError(f"{self.cell}: {output} = '{self.texts[output]}' never rises for a legal D")

    @property
    def sampling_edge(self):
        """Clock edge at which a flip-flop takes next_state: the one that makes clocked_on true."""
        return "fall" if self.clocked_on({self.clock: 0}) else "rise"

    def captured(self, state):
        """The ff group's IQ and IQN once the clock has sampled the data state."""
        value = int(self.next_state(state))
        return {"IQ": value, "IQN": 1 - value}

    def clocked(self, state, clock):
        """Data state with the state it leaves in the ff group and the clock at the given level."""
        return dict(state, **self.captured(state), **{self.clock: clock})

    def partner(self, port):
        """The other rail of a data pair."""
        other = port[:-2] if port.endswith("_N") else f"{port}_N"
        if other not in self.data:
            raise FunctionError(f"{self.cell}: {port} has no partner rail among {', '.join(self.data)}")
        return other

    # LEVELS OF EACH STYLE
    # An n-type cell evaluates while its clock is high, and its RZ inputs and RO outputs leave the
    # spacer by rising and falling. A p-type cell is the dual: it evaluates while its clock is low, its
    # RO inputs fall and its RZ outputs rise. A static cell takes RO inputs.
    # A flip-flop takes an RZ D pair like an n-type cell and gives RZ outputs like a p-type one: they
    # rise after CLK rises and return as it falls.
    @property
    def active(self):
        """Level of an evaluating clock and of an input rail that has left the spacer."""
        return 0 if self.style == "p-type" else 1

    @property
    def spacer(self):
        """Level of both input rails of a pair at the spacer."""
        return 0 if self.style in ("n-type", FLIP_FLOP) else 1

    @property
    def evaluation_edge(self):
        """Edge of an output rail that leaves its spacer; a static cell has none."""
        return {"n-type": "fall", "p-type": "rise", FLIP_FLOP: "rise"}.get(self.style)

    @property
    def precharge(self):
        """signoff's precharge key: true while the clock holds the outputs at the spacer."""
        if self.style not in CLOCKED:
            return None
        return f"!{self.clock}" if self.style == "n-type" else self.clock

    def check_branches(self):
        """A branch conducts only on input rails that have left the spacer: never at the spacer, and never
        less for one more rail that has left it."""
        spacer = {port: self.spacer for port in self.data}
        for output, logic in self.logic.items():
            if logic(spacer):
                raise FunctionError(f"{self.cell}: the branch of {output}, '{self.texts[output]}', conducts "
                                    f"with every input at the spacer")
            for levels in itertools.product((0, 1), repeat=len(self.data)):
                state = dict(zip(self.data, levels))
                if not logic(state):
                    continue
                for port in self.data:
                    if state[port] == self.spacer and not logic(dict(state, **{port: self.active})):
                        raise FunctionError(
                            f"{self.cell}: the branch of {output}, '{self.texts[output]}', stops conducting "
                            f"when {port} leaves the spacer; write it on the "
                            f"{'rising' if self.active else 'falling'} rails")

    # LIBERTY FUNCTIONS
    def liberty_function(self, output):
        if self.style == "n-type":
            return f"!({self.clock} & ({self.texts[output]}))"
        if self.style == "p-type":
            return f"!{self.clock} & ({self.texts[output]})"
        return self.texts[output]

    def level(self, output, state):
        """Settled level of an output while clocked: an n-type rail falls and a p-type rail rises only if
        its branch conducts."""
        if self.style == "n-type":
            return 0 if self.logic[output](state) else 1
        return int(self.logic[output](state))

    # STATES
    def legal_states(self):
        for levels in itertools.product((0, 1), repeat=len(self.data)):
            state = dict(zip(self.data, levels))
            if self.legal(state):
                yield state

    def complete(self, state):
        """Every input pair holds one high rail."""
        pairs = {port for port in self.data if f"{port}_N" in self.data}
        return all(state[port] + state[f"{port}_N"] == 1 for port in pairs)

    def evaluated_states(self, output):
        return [state for state in self.legal_states()
                if self.complete(state) and self.logic[output](state)]

    # ARCS
    # A clock arc times the output leaving its spacer as the clock starts evaluation, then its return;
    # a data arc times only the output leaving the spacer as the input rail leaves its own.
    def arcs(self):
        if self.style == FLIP_FLOP:
            return self.flip_flop_arcs()
        found = []
        evaluation = self.evaluation_edge
        for output in self.outputs:
            if self.style in CLOCKED:
                sides = self.evaluated_states(output)
                returned = "rise" if evaluation == "fall" else "fall"
                found.append(Arc(output, self.clock, "negative_unate", (evaluation, returned),
                                 tuple(tuple(sorted(state.items())) for state in sides)))
            for port in self.data:
                sides = self.switching_sides(output, port)
                if sides:
                    edges = (evaluation,) if self.style in CLOCKED else ("fall", "rise")
                    found.append(Arc(output, port, self.sense(output, port, sides), edges, sides))
        return found

    def flip_flop_arcs(self):
        """One arc from the clock for each output, timed at both of its edges; its side states are the
        complete data states whose sample makes the output rise."""
        found = []
        for output in self.outputs:
            sides = [state for state in self.legal_states()
                     if self.complete(state) and self.level(output, self.clocked(state, 1))]
            found.append(Arc(output, self.clock, "positive_unate", ("rise", "fall"),
                             tuple(tuple(sorted(state.items())) for state in sides)))
        return found

    def timing_groups(self, arc):
        """(timing_type, output edges) of the Liberty timing groups of an arc. A flip-flop's output rises
        from the rising clock edge and returns from the falling one."""
        if self.style == FLIP_FLOP and arc.related == self.clock:
            return [("rising_edge", ("rise",)), ("falling_edge", ("fall",))]
        return [("combinational", arc.edges)]

    def switching_sides(self, output, port):
        """Side states in which the port moving to the active level moves the output, with the port at
        both levels legal; for a clocked cell the moved state is complete."""
        sides = []
        for state in self.legal_states():
            if state[port] == self.active:
                continue
            moved = dict(state, **{port: self.active})
            if not self.legal(moved):
                continue
            if self.style in CLOCKED and not self.complete(moved):
                continue
            if self.level(output, state) != self.level(output, moved):
                sides.append(tuple(sorted((key, value) for key, value in state.items() if key != port)))
        return tuple(sides)

    def sense(self, output, port, sides):
        senses = set()
        for side in sides:
            state = dict(side)
            low = self.level(output, dict(state, **{port: 0}))
            high = self.level(output, dict(state, **{port: 1}))
            senses.add("positive_unate" if high > low else "negative_unate")
        if len(senses) != 1:
            return "non_unate"
        return senses.pop()

    # LEAKAGE AND PIN CAPACITANCE STATES
    def leakage_states(self):
        """Input levels with the clock, as (name, state) pairs; clocked cells: the precharge (a p-type
        cell's predischarge), then each rail evaluated."""
        if self.style == "static":
            return [(None, state) for state in self.legal_states()]
        if self.style == FLIP_FLOP:
            # D stays valid after it is sampled, and the ff group's state is named with it
            arcs = self.flip_flop_arcs()
            states = [(f"{self.clock} low", self.clocked(dict(arcs[0].side_states[0]), 0))]
            return states + [(f"{arc.output} high", self.clocked(dict(arc.side_states[0]), 1)) for arc in arcs]
        spacer = {port: self.spacer for port in self.data}
        first = "precharge" if self.style == "n-type" else "predischarge"
        states = [(first, dict(spacer, **{self.clock: 1 - self.active}))]
        for output in self.outputs:
            states.append((f"{output} {'low' if self.style == 'n-type' else 'high'}",
                           dict(self.evaluated_states(output)[0], **{self.clock: self.active})))
        return states

    def capacitance_side(self, port):
        """Other inputs while a port's capacitance is measured: the spacer, or for a static cell the
        first legal state in which the port may move."""
        if self.style in CLOCKED or self.style == FLIP_FLOP:
            return {other: self.spacer for other in self.data if other != port}
        for state in self.legal_states():
            if state[port] and self.legal(dict(state, **{port: 0})):
                return {other: level for other, level in state.items() if other != port}
        raise FunctionError(f"{self.cell}: {port} cannot move in any legal state")


def when_text(state):
    return " & ".join(port if level else f"!{port}" for port, level in state.items())


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise FunctionError(f"{path}: {error}") from None


def schematic_ports(schematic):
    return {port: schematic.directions[port] for port in schematic.ports}


def load(cell_dir):
    cell_dir = Path(cell_dir)
    name = cell_dir.name
    schematic = cdl.read(cell_dir / f"{name}.cdl")
    description = read_description(cell_dir / "function.toml")
    return CellFunction(name, schematic_ports(schematic), description)
