import os
import re


class DeckError(ValueError):
    pass


def signoff_deck(template, root, title=None):
    """The deck with $ROOT filled in and the sign-off's header and netlist included below its title."""
    lines = template.replace("$ROOT", root).splitlines()
    first = lines[0] if title is None else f"{lines[0]} ({title})"
    return (f"{first}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + "\n".join(lines[1:]) + "\n")


def set_stop(deck, stop):
    deck, count = re.subn(r"^tran 0\.5n \S+ ", f"tran 0.5n {stop:.6g} ", deck, flags=re.M)
    if count != 1:
        raise DeckError("the deck's tran line is missing")
    return deck
