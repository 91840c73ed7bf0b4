"""Drawn-layer checks of rules that neither of the kit's decks holds as drawn."""
