"""What a library cell is: its data, and the function that draws it."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Optional

from . import template as T


@dataclass
class CellSpec:
    family: str                 # e.g. "inv"
    drive: int
    draw: Callable              # (spec) -> Canvas
    function: dict = field(default_factory=dict)   # output pin -> Verilog expression
    inputs: tuple = ()
    outputs: tuple = ()
    kind: str = "logic"         # logic | tie | tap | fill | decap
    description: str = ""
    params: dict = field(default_factory=dict)
    alias: str = ""             # a damaged copy's own name (checks only)
    notes: str = ""             # the datasheet's word on why the cell is built as it is
    clocks: tuple = ()          # inputs that are clocks (LEF USE CLOCK, Liberty clock : true)
    behaviour: str = ""         # the datasheet's word on what a sequential or pulse cell does

    @property
    def name(self) -> str:
        return self.alias or f"{T.LIB}__{self.family}_{self.drive}"
