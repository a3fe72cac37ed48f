"""Changing one printed value of a case log."""

import re


def with_value(text, name, value):
    """The log with the value of name replaced; name must appear exactly once."""
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", rf"\g<1>{value}", text)
    assert count == 1, name
    return changed
