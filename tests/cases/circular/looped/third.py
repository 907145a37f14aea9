from looped import second


def rate():
    return second.RATE
