from .. import kit


def sketch():
    from ..layout import channel
