"""Values of result files"""

import math


def is_level(value):
    """Tell whether a result holds a level as a finite number.

    JSON's true and false read as Python booleans, which count as 1 and 0,
    and a quoted number reads as text, so neither is taken for a level.
    """
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
