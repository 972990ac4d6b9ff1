import math
from dataclasses import dataclass

from mesabias.measure import box_tc_ppm
from mesabias.sizing.devices import BOLTZMANN, CHARGE, KELVIN, thermal_voltage

T0 = 27.0


@dataclass(frozen=True)
class Pair:
    """The PMOS pair over rhigh, as equation 7 sees it.

    dvth is |VTH1| - |VTH2| of the long M1 and the short M2 at 27 C, and dkt21 is K_T2 - K_T1, with
    K_T positive when the threshold magnitude falls with temperature. tc1 and tc2 are the coefficients
    of R1 about 27 C. curvature is the second-order coefficient of dvth about 27 C in V/K^2, and with it
    dkt21 must be the tangent at 27 C rather than the slope of a line fitted over the range.
    """

    dvth: float
    dkt21: float
    slope_factor: float
    tc1: float
    tc2: float
    curvature: float = 0.0

    def dvth_at(self, temp):
        delta = temp - T0
        return self.dvth + self.dkt21 * delta + self.curvature * delta ** 2

    def resistance_at(self, resistance, temp):
        delta = temp - T0
        return resistance * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def current(pair, k, resistance, temp=T0, body=True):
    """Equation 7: I = (|VTH1| - |VTH2| + n VT ln k) / R1, with R1 given at 27 C.

    With the n-well of M2 on vdd (body), the drop I R1 from vdd to src raises |VTH2| by about
    (n - 1) I R1 in weak inversion, so the drop is the numerator divided by n. The factor does not
    move the k of equation 12.
    """
    numerator = pair.dvth_at(temp) + pair.slope_factor * thermal_voltage(temp) * math.log(k)
    if body:
        numerator /= pair.slope_factor
    return numerator / pair.resistance_at(resistance, temp)


def box_tc(pair, k, temps):
    """Equation 9 applied to the current of equation 7 over the given temperatures, in ppm/K."""
    return box_tc_ppm([(temp, current(pair, k, 1.0, temp)) for temp in temps])


def kopt(pair):
    """Equation 12 for the PMOS pair over rhigh.

    (S3/S4)opt = exp[q / (n kB) (beta_R dVTH - dK_T21) / (1 - beta_R T0)], with beta_R the first-order
    coefficient of R1 (negative for rhigh) and T0 in kelvin.
    """
    absolute = T0 + KELVIN
    exponent = (CHARGE / (pair.slope_factor * BOLTZMANN)
                * (pair.tc1 * pair.dvth - pair.dkt21) / (1 - pair.tc1 * absolute))
    return math.exp(exponent)
