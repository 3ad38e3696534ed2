"""Behavioural model of the biquad, fitted to block simulations of the gm cell."""


class ModelError(Exception):
    """A simulation output or fit that the model can't use."""
