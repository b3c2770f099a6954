from .. import kit


def edge():
    from ..layout import channel
