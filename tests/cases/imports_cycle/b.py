def load():
    from .a import NAME

    return NAME
