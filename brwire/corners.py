from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    rc: str


# process section of the combined model library and technology LEF of each corner;
# the slow devices take the most resistive wires and the fast ones the least
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", "nom"),
    "ss_n40C_1v44": Corner("ss_n40C_1v44", "ss", "max"),
    "ff_100C_1v95": Corner("ff_100C_1v95", "ff", "min"),
}

TWINS = {
    "hd": "sky130_fd_sc_hd",
    "hdll": "sky130_fd_sc_hdll",
}


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    timing_type: str = "combinational"
    when: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple


CELLS = {
    "inv_2": Cell("inv_2", ("A",), "Y", "!A", (Arc("A", "Y", "negative_unate"),)),
    "buf_8": Cell("buf_8", ("A",), "X", "A", (Arc("A", "X", "positive_unate"),)),
}


def full_name(twin, cell):
    return f"{TWINS[twin]}__{cell}"
