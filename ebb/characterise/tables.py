from dataclasses import dataclass, field

EDGES = ("rise", "fall")


class CharacteriseError(RuntimeError):
    pass


class BudgetError(CharacteriseError):
    """Register sessions over their time point budget, with the accounts of every session of the run."""

    def __init__(self, message, accounts):
        super().__init__(message)
        self.accounts = accounts


@dataclass
class Timing:
    """Tables of one output against one input, indexed [slew][load], in seconds and joules."""
    related: str
    pin: str
    sense: str
    when: str = ""                                    # the side states, where the sense depends on them
    kind: str = "combinational"                       # Liberty timing_type
    delay: dict = field(default_factory=dict)        # {"rise": array, "fall": array}
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)       # internal, without the loads' CV2


@dataclass
class Constraint:
    """Setup or hold of pin against related's edge, indexed [related slew][pin slew], or a pulse width by related slew."""
    related: str
    pin: str
    kind: str              # Liberty timing_type
    slews: tuple           # of related
    constrained: tuple     # of pin; empty for a pulse width
    values: dict           # {"rise": array, "fall": array}: the pin's edge, or a high and a low pulse


@dataclass
class Result:
    cell: object
    corner: object
    slews: tuple
    loads: tuple
    timing: list
    capacitance: dict      # {input: {"rise": farads, "fall": farads}}
    leakage: list          # [(state, watts)]
    constraints: list = field(default_factory=list)
    input_energy: dict = field(default_factory=dict)   # {input: [(when, {"rise": array, "fall": array} by slew)]}
    notes: list = field(default_factory=list)          # figures that no table carries
