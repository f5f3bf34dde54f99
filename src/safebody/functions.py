# ==============================================================================
# functions.py    Boolean function of each cell, apart from topology
# ==============================================================================

from dataclasses import dataclass


# ------------------------------------------------------------------------------
# Function table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Function:
    inputs:     tuple
    outputs:    tuple
    expression: dict     # output -> Liberty expression
    table:      dict     # input bits as a string, in input order -> output bits

    def value(self, output, vector):
        """Output value for a dict of input values."""
        key = "".join(str(int(vector[name])) for name in self.inputs)
        return int(self.table[key][self.outputs.index(output)])


def _function(inputs, outputs, expression, rows):
    table = {}
    for bits, result in rows:
        if len(bits) != len(inputs) or len(result) != len(outputs):
            raise ValueError(f"row {bits} -> {result} does not fit {inputs} -> {outputs}")
        table[bits] = result
    if len(table) != 2 ** len(inputs):
        raise ValueError(f"function of {inputs} has {len(table)} rows, not {2 ** len(inputs)}")
    return Function(tuple(inputs), tuple(outputs), dict(expression), table)


FUNCTIONS = {
    "inv": _function(["A"], ["Y"], {"Y": "!A"}, [
        ("0", "1"),
        ("1", "0"),
    ]),
    "xor2": _function(["A", "B"], ["Y"], {"Y": "(A^B)"}, [
        ("00", "0"),
        ("01", "1"),
        ("10", "1"),
        ("11", "0"),
    ]),
    "xnor2": _function(["A", "B"], ["Y"], {"Y": "!(A^B)"}, [
        ("00", "1"),
        ("01", "0"),
        ("10", "0"),
        ("11", "1"),
    ]),
    "gt1": _function(["A", "B"], ["Y"], {"Y": "(A&!B)"}, [
        ("00", "0"),
        ("01", "0"),
        ("10", "1"),
        ("11", "0"),
    ]),
    "tap": None,
}


def function_of(family):
    """Function of a cell family; None for cells without logic."""
    try:
        return FUNCTIONS[family]
    except KeyError:
        raise KeyError(f"no function table for cell family {family!r}") from None
