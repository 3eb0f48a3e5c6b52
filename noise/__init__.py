"""Random-jitter estimate of the loop from .noise and the ring's impulse sensitivity."""


class NoiseError(RuntimeError):
    pass
