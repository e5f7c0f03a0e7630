import math

import numpy as np

from model.parameters import ParameterError

BOLTZMANN = 1.380649e-23
SPAN = 0.25
SETTLE_TOLERANCE = 1e-12
MOST_SAMPLES = 4000


class ModelError(Exception):
    pass


# tables

def table(inputs, outputs, at):
    """Piecewise-linear table, carried on with its end slopes outside its range."""
    at = np.asarray(at, dtype=float)
    value = np.interp(at, inputs, outputs)
    low_slope = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high_slope = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    value = np.where(at < inputs[0], outputs[0] + low_slope * (at - inputs[0]), value)
    value = np.where(at > inputs[-1], outputs[-1] + high_slope * (at - inputs[-1]), value)
    return float(value) if value.ndim == 0 else value


def solve(inputs, outputs, linear, weight, target):
    """x with linear * x + weight * T(x) = target, for a table T that never falls."""
    if linear <= 0 or weight < 0:
        raise ModelError("a charge balance needs a positive capacitance")
    combined = linear * inputs + weight * outputs
    return table(combined, inputs, target)


def slope(inputs, outputs, at):
    step = 1e-3 * (inputs[-1] - inputs[0])
    return (table(inputs, outputs, at + step) - table(inputs, outputs, at - step)) / (2 * step)


class Channel:
    """The channel sampled once a sample: charge balance on PM, the Gm stage's
    boxcar windows, the integrator with CDS and the hold stage's flip-around.

    Every voltage and charge of the fully differential path is differential
    (P less N) on the capacitance of one side. The tables are stored rising,
    and the inversions of the loop are written out below: the Gm pair draws
    current from the summing nodes, and the integrator and hold OTAs invert.
    """

    def __init__(self, parameters):
        self.p = parameters
        p = parameters
        self.c_total = p["c_pm"] + p["c_plate"]
        self.c_other = p["c_pm"] - 2 * p["c_sensor"]
        self.c_leak = p["c_sum"] + 2 * p["gm_conductance"] * p["t_int"]
        self.cds_point = solve(p["integrator_input"], p["integrator_output"], 1.0, 1.0, 0.0)

    # blocks

    def gm_charge(self, gate, sign):
        """Charge into the summing nodes over phi2 (sign -s) and phi3 (sign +s)."""
        p = self.p
        drawn = table(p["gm_gate"], p["gm_current"], p["gm_offset"] + gate)
        drawn_phi2 = table(p["gm_gate"], p["gm_current"], p["gm_offset"])
        return -sign * p["t_int"] * (drawn - drawn_phi2)

    def integrator(self, charge):
        """Summing node x and output y at the end of phi3, for the charge on the summing nodes.

        Cint (x - y) + (Csum + 2 go Tint) x = charge, with y = -T(u) and the OTA
        input u = u1 + k x, where u1 is the phi1 point that CDS keeps on Coff.
        """
        p = self.p
        k = p["integrator_coupling"]
        linear = (p["c_int"] + self.c_leak) / k
        u = solve(p["integrator_input"], p["integrator_output"], linear, p["c_int"], charge + linear * self.cds_point)
        x = (u - self.cds_point) / k
        # y from the balance rather than from T, whose slope would magnify the rounding of u
        y = ((p["c_int"] + self.c_leak) * x - charge) / p["c_int"]
        return x, y

    def hold(self, tracked, previous_input):
        """Output w of the pair that tracked the integrator output, and its OTA input.

        Ch (x - w) + Chx x = -Ch y + Chx x_previous, with w = -T(x); the input
        node keeps the charge that the previous pair left on it.
        """
        p = self.p
        target = -p["c_hold"] * tracked + p["c_hold_input"] * previous_input
        x = solve(p["hold_input"], p["hold_output"], p["c_hold"] + p["c_hold_input"], p["c_hold"], target)
        return x, ((p["c_hold"] + p["c_hold_input"]) * x - target) / p["c_hold"]

    def sensor(self, dcc):
        return self.p["c_sensor"] * (1 + dcc), self.p["c_sensor"] * (1 - dcc)

    # sample recursion

    def run(self, dcc, samples, noise=None):
        """Vo of each sample from the end of reset, read at the end of phi3.

        noise, a numpy Generator, adds kT/C, the Gm stage's and the hold stage's
        noise to every sample.
        """
        p = self.p
        c1, c2 = self.sensor(dcc)
        vref = p["vref"]
        state = 0.0
        hold_input, held = self.hold(0.0, 0.0)
        readings = np.empty(samples)
        for k in range(samples):
            sign = 1.0 if k % 2 == 0 else -1.0
            draw = self.draws(noise)

            # charge the stator step leaves on PM, the plate joined to it in phi3
            f = sign * held / 2 + p["hold_cm_offset"]
            charge = c1 * (sign * vref - f) + c2 * (-sign * vref - f)

            # the stators follow F until they leave it, so F's noise reaches
            # the gate only through the rest of PM, the plate and phi2
            charge += draw["ktc_pm"] + draw["ktc_plate"]
            charge += sign * (self.c_other * draw["hold_pm"] + p["c_plate"] * draw["hold_plate"]
                              - self.c_total * draw["hold_phi2"])
            gate = p["gate_coupling"] * charge / self.c_total

            # integrate, then the other pair takes the output over
            x, y = self.integrator(state + self.gm_charge(gate, sign) + draw["gm"])
            state = p["c_int"] * (x - y)
            readings[k] = held / 2 + draw["hold_read"]
            hold_input, held = self.hold(y, hold_input)
        return readings

    def draws(self, noise):
        names = ("ktc_pm", "ktc_plate", "gm", "hold_pm", "hold_plate", "hold_phi2", "hold_read")
        if noise is None:
            return dict.fromkeys(names, 0.0)
        sigma = self.noise_sigmas()
        return {name: float(noise.normal(0.0, sigma[name])) for name in names}

    def settled(self, dcc):
        """Settled Vo, the mean of an even and an odd sample."""
        samples = 64
        while samples <= MOST_SAMPLES:
            readings = self.run(dcc, samples)
            pairs = (readings[0::2] + readings[1::2]) / 2
            if len(pairs) > 8 and np.all(np.abs(np.diff(pairs[-4:])) < SETTLE_TOLERANCE):
                return float(pairs[-1])
            samples *= 2
        raise ModelError(f"Vo did not settle within {MOST_SAMPLES} samples at dC/C = {dcc:g}")

    def transfer(self, points=51):
        dcc = np.linspace(-SPAN, SPAN, points)
        return dcc, np.array([self.settled(x) for x in dcc])

    # small-signal figures

    def loop_gain(self):
        """Share of the error that one sample takes out, at Vo = 0."""
        p = self.p
        gm = slope(p["gm_gate"], p["gm_current"], p["gm_offset"])
        return gm * p["t_int"] * p["gate_coupling"] * 2 * p["c_sensor"] / (self.c_total * 2 * p["c_int"])

    def noise_sigmas(self):
        """rms of each noise draw a sample: charges in C, hold output in V (half differential)."""
        p = self.p
        kt = BOLTZMANN * (p["temperature"] + 273.15)
        hold_rms = p["hold_noise_rms"]
        return {"ktc_pm": math.sqrt(kt * p["c_pm"]), "ktc_plate": math.sqrt(kt * p["c_plate"]),
                "gm": p["gm_noise"] * math.sqrt(p["t_int"]),
                "hold_pm": hold_rms, "hold_plate": hold_rms, "hold_read": hold_rms,
                "hold_phi2": p["hold_noise_density"] / math.sqrt(2 * p["t_int"])}

    def noise_density(self):
        """Vo density in the band, V/rtHz, white, from the draws referred to Vo."""
        p = self.p
        sigma = self.noise_sigmas()
        sensor = 2 * p["c_sensor"]
        gm = slope(p["gm_gate"], p["gm_current"], p["gm_offset"])
        gm_per_vo = gm * p["t_int"] * p["gate_coupling"] * sensor / self.c_total
        variance = {
            "ktc_pm": (sigma["ktc_pm"] / sensor) ** 2,
            "ktc_plate": (sigma["ktc_plate"] / sensor) ** 2,
            "gm": (sigma["gm"] / gm_per_vo) ** 2,
            "hold": (sigma["hold_pm"] * self.c_other / sensor) ** 2 + (sigma["hold_plate"] * p["c_plate"] / sensor) ** 2
            + (sigma["hold_phi2"] * self.c_total / sensor) ** 2 + sigma["hold_read"] ** 2,
        }
        rate = 1 / p["t_sample"]
        return {name: math.sqrt(2 * value / rate) for name, value in variance.items()}


# measures

def nonlinearity_pct(dcc, vo, full_scale):
    """Largest deviation of vo from its least-squares line, in % of full scale."""
    dcc = np.asarray(dcc, dtype=float)
    vo = np.asarray(vo, dtype=float)
    if len(dcc) < 21 or len(dcc) != len(vo):
        raise ModelError("nonlinearity needs 21 or more points of dC/C and Vo")
    if dcc.min() > -SPAN + 1e-9 or dcc.max() < SPAN - 1e-9:
        raise ModelError(f"nonlinearity needs points from -{SPAN} to +{SPAN}")
    if not np.all(np.isfinite(vo)):
        raise ModelError("a Vo is not finite")
    slope_fit, intercept = np.polyfit(dcc, vo, 1)
    return float(np.max(np.abs(vo - (slope_fit * dcc + intercept))) / full_scale * 100)


def last_pair_step(readings):
    """Difference of the last even-odd pair from the pair before it."""
    readings = np.asarray(readings, dtype=float)
    if len(readings) < 4 or not np.all(np.isfinite(readings[-4:])):
        raise ModelError("a settled reading needs four finite samples")
    return float(abs((readings[-2] + readings[-1] - readings[-4] - readings[-3]) / 2))


def load(path):
    from model.parameters import read
    try:
        return Channel(read(path))
    except ParameterError as error:
        raise ModelError(str(error)) from None
