"""Noise of sampled capacitors and of an OTA whose white noise is sampled by its own loop."""

import math

BOLTZMANN = 1.380649e-23


def ktc(capacitance, temp_c):
    """Variance in V^2 that one sampling of a capacitor leaves on it."""
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def sampled_white(density, bandwidth):
    """Variance in V^2 of white noise (V/rtHz, one-sided) through a single pole at bandwidth (Hz),
    taken once a clock: the noise bandwidth of the pole is pi/2 of its corner."""
    return density ** 2 * math.pi / 2 * bandwidth


def in_band(variance, oversampling):
    """Share of a white sequence's variance that falls in the signal band."""
    return variance / oversampling
