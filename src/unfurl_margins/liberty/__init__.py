"""Liberty toolkit"""

from .header import Header, read_header
from .merge import merge
from .parse import parse_file, parse_text
from .tree import Attribute, Complex, Group, LibertyError
from .write import write, write_file

__all__ = [
    "Attribute",
    "Complex",
    "Group",
    "Header",
    "LibertyError",
    "merge",
    "parse_file",
    "parse_text",
    "read_header",
    "write",
    "write_file",
]
