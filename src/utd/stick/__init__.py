# ----------------------------------------------------------------------------
# __init__.py: stick diagram to Magic layout
# ----------------------------------------------------------------------------

from .parse import StickError, read
from .layout import Layout, RulesError, load_rules
from .magic import write


def convert(path, rules_path, overrides=None, command="make mag (python -m utd.stick)", cell=None):
    stick = read(path, overrides)
    stick.cell = cell or stick.cell
    layout = Layout(stick, load_rules(rules_path)).place()
    return stick, layout, write(layout, command)
