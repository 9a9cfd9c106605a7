class MeasureError(Exception):
    """A measurement could not be made from its input."""
