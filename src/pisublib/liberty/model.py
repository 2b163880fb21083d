"""Neutral Liberty syntax nodes: what the file says, not what it means.

The parser builds these; the writer prints them; the reader gives them
meaning. Every value is kept as the token text of the file (``0_1k`` stays
``0_1k``), with whether it was quoted. Items keep file order, and repeated
attributes stay repeated.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar, Iterator, Union


class LibertyError(ValueError):
    """A Liberty file or tree could not be parsed, read or written; names file and line."""


@dataclass
class Attribute:
    """A simple attribute ``name : value ;``; semicolon is False where the line ended it."""
    name: str
    value: str
    quoted: bool = False
    line: int = 0
    semicolon: bool = True
    node: ClassVar[str] = "attribute"


@dataclass
class ComplexAttribute:
    """A complex attribute ``name (v1, v2, ...) ;``; quoted[i] says whether values[i] was quoted."""
    name: str
    values: list[str]
    quoted: list[bool]
    line: int = 0
    node: ClassVar[str] = "complex"


@dataclass
class Define:
    """``define (attribute_name, group_name, attribute_type) ;``."""
    attribute_name: str
    group_name: str
    attribute_type: str
    quoted: list[bool] = field(default_factory=lambda: [False, False, False])
    line: int = 0
    node: ClassVar[str] = "define"

    @property
    def name(self) -> str:
        return "define"

    @property
    def values(self) -> list[str]:
        return [self.attribute_name, self.group_name, self.attribute_type]


Item = Union["Group", Attribute, ComplexAttribute, Define]


@dataclass
class Group:
    """A group ``kind (args) { items }``; args_quoted[i] says whether args[i] was quoted."""
    kind: str
    args: list[str]
    items: list[Item] = field(default_factory=list)
    line: int = 0
    args_quoted: list[bool] | None = None
    node: ClassVar[str] = "group"

    def __post_init__(self) -> None:
        if self.args_quoted is None:
            self.args_quoted = [False] * len(self.args)
        if len(self.args_quoted) != len(self.args):
            raise LibertyError(f"group {self.kind} at line {self.line}: "
                               f"{len(self.args)} args but {len(self.args_quoted)} quote flags")

    @property
    def name(self) -> str:
        """The first argument, or '' for groups like ``timing ()``."""
        return self.args[0] if self.args else ""

    def label(self) -> str:
        return f"{self.kind}({', '.join(self.args)})"

    def groups(self, kind: str | None = None) -> Iterator["Group"]:
        for item in self.items:
            if isinstance(item, Group) and (kind is None or item.kind == kind):
                yield item

    def group(self, kind: str, name: str) -> "Group | None":
        for item in self.groups(kind):
            if item.name == name:
                return item
        return None

    def attributes(self, name: str) -> list[Attribute]:
        return [i for i in self.items if isinstance(i, Attribute) and i.name == name]

    def attribute(self, name: str) -> Attribute | None:
        """The last simple attribute of that name (a later one overrides), or None."""
        found = self.attributes(name)
        return found[-1] if found else None

    def complex(self, name: str) -> ComplexAttribute | None:
        """The last complex attribute of that name, or None."""
        found = [i for i in self.items if isinstance(i, ComplexAttribute) and i.name == name]
        return found[-1] if found else None
