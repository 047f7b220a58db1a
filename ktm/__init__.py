class MeasureError(Exception):
    """A record, deck or simulation that cannot give a figure."""
