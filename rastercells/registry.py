"""The variants that the build draws, each by the name of its cell."""

VARIANTS = {}


def variant(name):
    def register(function):
        VARIANTS[name] = function
        return function

    return register
