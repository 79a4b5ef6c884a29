import sys

from jedom import rules as rule_table
from jedom import template as row_template
from jedom.layout import Cell, generate

NAME = "PHY_X_X_TAP_X1"


def build(rules=None, template=None):
    rules = rules or rule_table.load()
    template = template or row_template.load_checked(rules=rules)
    cell = Cell(NAME, template["tap"]["sites"], rules, template)
    cell.frame()

    # TIES
    # The P+ tie sits across the VSS rail and the N+ tie across the VDD rail, each shared with the flipped row.
    # One contact on a site boundary: a tap in the flipped row, any number of sites along, then puts its
    # contact on ours or a whole site away, never in part over it.
    half = template["tap"]["tie_height"] / 2
    x0, x1 = rules["Act.b"] / 2, cell.width - rules["Act.b"] / 2
    middle = round(cell.width / 2, 3)
    cell.rect("Activ", x0, -half, x1, half)
    cell.rect("pSD", 0, -half - rules["pSD.c1"], cell.width, half + rules["pSD.c1"])
    cell.contact(middle, 0)
    cell.rect("Activ", x0, cell.height - half, x1, cell.height + half)
    cell.contact(middle, cell.height)
    return cell


if __name__ == "__main__":
    generate(build, sys.argv[1])
