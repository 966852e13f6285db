"""Liberty toolkit"""

from .edit import remove_at, set_at
from .header import Header, read_header
from .merge import merge
from .parse import parse_file, parse_text
from .scale import convert_units, derate
from .subset import subset
from .tree import Attribute, Complex, Group, LibertyError
from .write import write, write_file

__all__ = [
    "Attribute",
    "Complex",
    "Group",
    "Header",
    "LibertyError",
    "convert_units",
    "derate",
    "merge",
    "parse_file",
    "parse_text",
    "read_header",
    "remove_at",
    "set_at",
    "subset",
    "write",
    "write_file",
]
