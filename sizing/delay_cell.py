"""Ladder prototype of the delay cell and its OTA-C element values.

    python3 sizing/delay_cell.py

The doubly terminated third-order ladder (Rs = RL = 1, C1, L2, C3) has
Vs / V_B = 2 + s (C1 + L2 + C3) + s^2 L2 (C1 + C3) + s^3 C1 L2 C3,
so the Bessel values follow in closed form and the equiripple ones from a fit of the group delay.
In the cell Rs = RL = 1/gm2, L2 = C2 / (gm3a gm3b) and the delay scales as C/gm, so one code
scaling every gm keeps the shape. The capacitors in circuits/delay_cell.spice start from these
values and were then trimmed in simulation for 250 ps at code 16, because the devices' own
capacitance is over half of the total at ports A and B.
"""

import numpy as np
from scipy.optimize import least_squares

DELAY_S = 250e-12
GM2_S = 2.9e-3
GM3A_S = 1.2e-3
GM3B_S = 6.0e-3
BAND_HZ = 1e9


def response(c1, l2, c3, omega):
    s = 1j * omega
    return 1 / (2 + s * (c1 + l2 + c3) + s ** 2 * l2 * (c1 + c3) + s ** 3 * c1 * l2 * c3)


def group_delay(c1, l2, c3, omega):
    return -np.gradient(np.unwrap(np.angle(response(c1, l2, c3, omega))), omega)


def bessel():
    # delay 1 s: the polynomial is 2 (s^3 + 6 s^2 + 15 s + 15) / 15
    l2 = 1 - np.sqrt(0.2)
    total = 2 - l2
    product = (2 / 15) / l2
    c3 = (total + np.sqrt(total ** 2 - 4 * product)) / 2
    return total - c3, l2, c3


def equiripple(omega_max=2.0):
    """Values whose delay stays flattest up to omega_max (normalised to a 1 s delay)."""
    omega = np.linspace(1e-3, omega_max, 400)

    def error(x):
        c1, l2, c3 = np.exp(x)
        return np.append(group_delay(c1, l2, c3, omega) - 1, (c1 + l2 + c3) / 2 - 1)

    return tuple(np.exp(least_squares(error, np.log(bessel())).x))


def ripple_pct(values, band_omega):
    omega = np.linspace(1e-3, band_omega, 2000)
    delay = group_delay(*values, omega)
    return 100 * (delay.max() - delay.min()) / delay[0]


def main():
    band = 2 * np.pi * BAND_HZ * DELAY_S
    for name, values in (("Bessel", bessel()), ("equiripple", equiripple())):
        c1, l2, c3 = values
        print(f"{name}: C1 {c1:.3f}  L2 {l2:.3f}  C3 {c3:.3f}  ripple to 1 GHz {ripple_pct(values, band):.2f} %")
        scale = DELAY_S * GM2_S
        print(f"  C1 {c1 * scale * 1e15:.0f} fF  C3 {c3 * scale * 1e15:.0f} fF  "
              f"C2 {l2 * DELAY_S / GM2_S * GM3A_S * GM3B_S * 1e15:.0f} fF per side at gm2 {GM2_S * 1e3:g} mS")


if __name__ == "__main__":
    main()
