def late():
    from .a import anything
