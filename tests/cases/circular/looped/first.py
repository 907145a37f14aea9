from looped.second import RATE


def doubled():
    return 2 * RATE
