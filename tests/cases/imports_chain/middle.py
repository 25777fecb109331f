from .bottom import VALUE


def later():
    from . import side

    return side.VALUE + VALUE
