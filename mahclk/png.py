"""Plots for the repository are kept small: a PNG is reduced to a palette of a few colours."""

from PIL import Image

COLOURS = 64


def shrink(path):
    """Rewrite the PNG at path with a palette of COLOURS colours."""
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(COLOURS)
    small.save(path, optimize=True)
