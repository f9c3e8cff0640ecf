import numpy as np


def finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def finite_number(value, name):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} is not a finite number")
    return number


def paired(x, y, x_name, y_name, minimum=2):
    x = finite_array(x, x_name)
    y = finite_array(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise ValueError(f"{x_name} needs at least {minimum} points")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} is not strictly increasing")
    return x, y


def spectrum(freq, values, name):
    freq, values = paired(freq, values, "freq", name)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    return freq, values
