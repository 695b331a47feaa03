"""Small-signal model of the Miller OTA: open-loop crossover, phase margin and the closed-loop step."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

# Frequency grid of the crossover search. It starts far below the dominant pole,
# because the phase is unwrapped from there and taken as the phase at DC.
POINTS = 25
LOWEST_HZ = 1e-3
HIGHEST_HZ = 1e11


@dataclass
class HalfCircuit:
    """One side of the differential OTA: first node, nulling node, output."""
    gm1: float
    g1: float  # gds of the pair and its load
    c1: float  # first-node capacitance
    gm2: float
    g2: float
    cc: float
    rz: float

    def matrices(self, load, beta=0.0):
        """Capacitance and conductance matrices of the nodes (first, nulling, output), and the input vector.

        With beta the loop is closed: the pair sees u - beta v_out.
        """
        capacitance = np.array([[self.c1, 0.0, 0.0], [0.0, self.cc, -self.cc], [0.0, -self.cc, self.cc + load]])
        conductance = np.array([
            [self.g1 + 1 / self.rz, -1 / self.rz, -self.gm1 * beta],
            [-1 / self.rz, 1 / self.rz, 0.0],
            [self.gm2, 0.0, self.g2],
        ])
        drive = np.array([-self.gm1, 0.0, 0.0])
        return capacitance, conductance, drive

    def response(self, frequencies, load):
        """Open-loop output per unit input at each frequency."""
        capacitance, conductance, drive = self.matrices(load)
        omega = 2j * math.pi * np.asarray(frequencies, dtype=float)
        systems = conductance[None, :, :] + omega[:, None, None] * capacitance[None, :, :]
        rhs = np.broadcast_to(drive, (len(omega), 3))[..., None]
        return np.linalg.solve(systems, rhs)[:, 2, 0]

    def dc_gain(self):
        return self.gm1 / self.g1 * self.gm2 / self.g2


def crossover(circuit, load, beta=1.0):
    """Frequency where |beta A| falls through 1, and the phase margin there, in degrees."""
    count = int(POINTS * math.log10(HIGHEST_HZ / LOWEST_HZ)) + 1
    frequencies = np.geomspace(LOWEST_HZ, HIGHEST_HZ, count)
    gain = beta * circuit.response(frequencies, load)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("the loop gain does not cross unity inside the searched band")
    index = int(np.argmax(magnitude < 1))

    # log-linear interpolation between the two points around the crossing
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = low / (low - high)
    frequency = math.exp(math.log(frequencies[index - 1]) + fraction * math.log(frequencies[index] / frequencies[index - 1]))
    phase = np.unwrap(np.angle(beta * circuit.response(np.append(frequencies[:index], frequency), load)))
    if abs(phase[0]) > 1e-3:
        raise ValueError("the dominant pole lies below the searched band")
    margin = 180 + math.degrees(phase[-1])
    return frequency, margin


def step_error(circuit, load, beta, time):
    """Relative error of the closed-loop output at `time` after a small input step, from the exact linear response."""
    capacitance, conductance, drive = circuit.matrices(load, beta)
    inverse = np.linalg.inv(capacitance)
    system = -inverse @ conductance
    if np.max(np.linalg.eigvals(system).real) >= 0:
        raise ValueError("the closed loop is unstable")
    final = np.linalg.solve(conductance, drive)
    error = expm(system * time) @ (-final)
    return abs(error[2] / final[2])
