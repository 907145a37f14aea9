RATE = 3


def tripled():
    from looped import first

    return 3 * first.doubled()
