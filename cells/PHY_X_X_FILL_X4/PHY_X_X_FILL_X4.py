import sys

from jedom.layout import filler, generate

NAME = "PHY_X_X_FILL_X4"


def build(rules=None, template=None):
    return filler(NAME, 4, rules, template)


if __name__ == "__main__":
    generate(build, sys.argv[1])
