"""korva-bank layout: the drawing scripts and the project's own rule check (rules.py)."""
