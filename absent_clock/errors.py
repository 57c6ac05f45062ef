"""The one error every step raises: it names the path, key or line at fault."""


class FlowError(Exception):
    """A step of the flow cannot go on; the message names what is missing or wrong."""
