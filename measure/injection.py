# INJECTOR CURRENTS INTO THE TANK
# Each copy's columns carry the channel currents of M1a, M1b, M2, M4 and the
# tail units, the tank and common-node voltages, and the cross pair's currents.
# An injection is (current into outp - current into outn) / 2.


def sign(value):
    return 1.0 if value >= 0 else -1.0


def floating(data, prefix, cm):
    # [ids] flips with the drain-source voltage, so each side takes the sign of
    # its own tank node against the common node
    return [(b * sign(n - c) - a * sign(p - c)) / 2
            for a, b, p, n, c in zip(data[prefix + "m1a"], data[prefix + "m1b"], data["outp"], data["outn"], data[cm])]


def direct(data, prefix):
    return [-i * sign(p - n) for i, p, n in zip(data[prefix + "m2"], data["outp"], data["outn"])]


def tail(data, prefix, units):
    """M4 and every tail unit that is on, all of which feed ct."""
    names = [prefix + "m4"] + [prefix + "mu%d" % unit for unit in range(units)]
    return [sum(values) for values in zip(*(data[name] for name in names))]


def steering(data):
    """Share of the tail that the cross pair steers into the tank differentially."""
    return [(b - a) / (a + b) if a + b > 0 else 0.0 for a, b in zip(data["m3a"], data["m3b"])]


def odd_part(driven, inverted):
    """Half the difference of a copy driven with the input and one driven with it inverted."""
    return [(x - y) / 2 for x, y in zip(driven, inverted)]


def injections(data, reference, units):
    """The part of each injector's current that is odd in the input.

    The reference copy (column prefix reference) has its tank nodes forced to the
    driven copy's waveforms and its input inverted, so every term that is even in
    the input, such as a conductance moved by the rectified input, cancels.
    """
    share = steering(data)
    return {
        "m1": odd_part(floating(data, "", "cm"), floating(data, reference, reference + "cm")),
        "m2": odd_part(direct(data, ""), direct(data, reference)),
        "m4": [x * s / 2 for x, s in zip(odd_part(tail(data, "", units), tail(data, reference, units)), share)],
    }


def held_injections(data, reference, units):
    """The earlier reading: the driven copy less a copy whose inputs sit at DC.
    It took M4 alone (units 0), without the tail units that are on."""
    share = steering(data)
    return {
        "m1": [x - y for x, y in zip(floating(data, "", "cm"), floating(data, reference, reference + "cm"))],
        "m2": [x - y for x, y in zip(direct(data, ""), direct(data, reference))],
        "m4": [(x - y) * s / 2 for x, y, s in zip(tail(data, "", units), tail(data, reference, units), share)],
    }
