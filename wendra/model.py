"""PCE, VOUT and ripple of the macro from the parameter records of one corner."""

import math
import os

import numpy as np
import skrf
from scipy.interpolate import RectBivariateSpline

from wendra import measure, rf
from wendra.measure import MeasurementError

SOURCE_OHMS = 50.0
OMEGA = 2 * math.pi * rf.FREQUENCY
RAIL_STEP = 0.002
EXCESS_STEP = 0.002

RECTIFIER_RECORD = "rectifier.dat"
RECTIFIER_NAMES = ["vout", "excess", "forward_ohms", "reverse_siemens", "rest_watts", "susceptance"]
MATCH_RECORD = "match.dat"
MATCH_NAMES = ["zsource_re", "zsource_im", "ypads_re", "ypads_im"]
AUX_RECORD = "aux.dat"
AUX_NAMES = ["vout", "i_limiter", "i_monitor"]


# RECORDS

def read_record(path, names, min_rows=1):
    """A parameter record: a comment line, a header of names, then rows of numbers."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if not line.startswith("#")]
    if not lines or lines[0].split() != names:
        raise MeasurementError(f"{path} lacks the header {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}: row {number} has {len(words)} values, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasurementError(f"{path}: row {number}: {error}") from error
    if len(rows) < min_rows:
        raise MeasurementError(f"{path} has {len(rows)} rows, fewer than {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return table


# CONDUCTION INTEGRALS

def conduction(amplitude, vout):
    """Cycle means of (|v| - VOUT)+ and (VOUT - |v|)+ for a drive v = A sin(wt), and of their squares.

    The first pair drives the conducting MN and MP path forward, the second the
    back-biased path in reverse.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    vout = np.asarray(vout, dtype=float)
    above = amplitude > vout
    angle = np.arcsin(np.where(above, vout / np.where(above, amplitude, 1.0), 1.0))
    window = np.pi - 2 * angle
    forward = np.where(above, (2 * amplitude * np.cos(angle) - vout * window) / np.pi, 0.0)
    forward_square = np.where(
        above,
        (amplitude**2 * (window + np.sin(2 * angle)) / 2 - 4 * amplitude * vout * np.cos(angle) + vout**2 * window) / np.pi,
        0.0,
    )
    reverse = forward - (2 * amplitude / np.pi - vout)
    reverse_square = vout**2 - 4 * amplitude * vout / np.pi + amplitude**2 / 2 - forward_square
    return forward, reverse, forward_square, reverse_square


def parameters_of(vout, amplitude, i_forward, i_reverse, admittance):
    """The model's parameters from one VOUT row of block runs at rising drive.

    Forward resistance is the drive's excess over VOUT per unit of forward charge, and
    the reverse conductance the reverse charge per unit of the drive's deficit. Below
    VOUT there is no forward window, and the nearest level that has one stands in. The
    rest is what the pins absorb beyond VOUT's share and the two paths' own loss: the gate
    bias resistors' loss, and whatever the two paths' simple shape misses.
    """
    forward, reverse, forward_square, reverse_square = conduction(amplitude, vout)
    conducting = (forward > 1e-9) & (i_forward > 0)
    if not np.any(conducting):
        raise MeasurementError(f"no level at VOUT = {vout[0]:g} V passes charge forward")
    ohms = np.where(conducting, forward / np.where(conducting, i_forward, 1.0), np.nan)
    known = np.nonzero(conducting)[0]
    for k in range(len(ohms)):
        if not conducting[k]:
            ohms[k] = ohms[known[np.argmin(np.abs(known - k))]]
    siemens = i_reverse / reverse
    p_pins = 0.5 * amplitude**2 * admittance.real
    rest = p_pins - vout * (i_forward - i_reverse) - forward_square / ohms - siemens * reverse_square
    return ohms, siemens, rest, admittance.imag


# RECTIFIER

class Rectifier:
    """The core at one corner: forward resistance, reverse conductance, the rest of the loss and input
    susceptance on a grid of VOUT and drive excess (pin amplitude less VOUT)."""

    def __init__(self, table):
        rails = np.unique(table[:, 0])
        excess = np.unique(table[:, 1])
        if len(rails) < 4 or len(excess) < 4 or len(table) != len(rails) * len(excess):
            raise MeasurementError("the rectifier record is not a full grid of VOUT and drive")
        table = table[np.lexsort((table[:, 1], table[:, 0]))]
        shape = (len(rails), len(excess))
        if not (np.array_equal(table[:, 0].reshape(shape)[:, 0], rails)
                and np.array_equal(table[:, 1].reshape(shape)[0], excess)):
            raise MeasurementError("the rectifier record is not a full grid of VOUT and drive")
        if rails[0] <= 0 or excess[0] < -rails[0]:
            raise MeasurementError("the rectifier record holds a drive or VOUT that is not positive")
        self.rails = rails
        self.excess = excess
        self.forward_ohms = table[:, 2].reshape(shape)
        self.reverse_siemens = table[:, 3].reshape(shape)
        self.rest_watts = table[:, 4].reshape(shape)
        self.susceptance = table[:, 5].reshape(shape)

        # a path of zero resistance clamps the pins at VOUT; otherwise its log is interpolated
        self.ideal = bool(np.all(self.forward_ohms == 0))
        if not self.ideal and np.any(self.forward_ohms <= 0):
            raise MeasurementError("forward resistance must be positive everywhere, or zero everywhere")
        surfaces = {
            "reverse": self.reverse_siemens,
            "rest": self.rest_watts,
            "susceptance": self.susceptance,
        }
        if not self.ideal:
            surfaces["log_ohms"] = np.log(self.forward_ohms)
        self._splines = {name: RectBivariateSpline(rails, excess, values, kx=3, ky=3) for name, values in surfaces.items()}

    def evaluate(self, vout, excess, grid=False):
        """Forward resistance, reverse conductance, the rest of the loss and susceptance at (VOUT, excess)."""
        if grid:
            values = {name: spline(vout, excess, grid=True) for name, spline in self._splines.items()}
        else:
            values = {name: spline.ev(vout, excess) for name, spline in self._splines.items()}
        ohms = np.zeros_like(values["reverse"]) if self.ideal else np.exp(values["log_ohms"])
        return ohms, values["reverse"], values["rest"], values["susceptance"]


def output_current(vout, amplitude, ohms, siemens):
    """DC current into VOUT: forward charge through the conducting path less the reverse leak."""
    forward, reverse, _, _ = conduction(amplitude, vout)
    with np.errstate(divide="ignore", invalid="ignore"):
        ahead = np.where(forward > 0, forward / ohms, 0.0)
    return ahead - siemens * reverse


def pin_power(vout, amplitude, current, ohms, siemens, rest):
    """Power into the pins: VOUT's share, the loss of each path, and the rest."""
    _, _, forward_square, reverse_square = conduction(amplitude, vout)
    with np.errstate(divide="ignore", invalid="ignore"):
        conducting = np.where(forward_square > 0, forward_square / ohms, 0.0)
    return vout * current + conducting + siemens * reverse_square + rest


# MATCH

class Match:
    """Source, coil with its loss and pads as a scikit-rf two-port.

    The on-chip shunt is not part of it: its MOS capacitance follows the drive, so it is
    simulated with the core and sits in the core's admittance."""

    def __init__(self, table):
        if len(table) != 1:
            raise MeasurementError("the match record must hold one row")
        z_source = complex(table[0, 0], table[0, 1])
        y_pads = complex(table[0, 2], table[0, 3])
        self.coil_henry = z_source.imag / OMEGA
        self.coil_ohms = z_source.real - SOURCE_OHMS
        self.pads_farad = y_pads.imag / OMEGA
        self.pads_siemens = y_pads.real
        if not (self.coil_henry > 0 and self.coil_ohms >= 0 and self.pads_farad > 0 and self.pads_siemens >= 0):
            raise MeasurementError("the match record does not describe a series coil and a shunt capacitance")

        frequency = skrf.Frequency(rf.FREQUENCY, rf.FREQUENCY, 1, unit="Hz")
        media = skrf.media.DefinedGammaZ0(frequency=frequency, z0=SOURCE_OHMS)
        network = media.inductor(self.coil_henry)
        if self.coil_ohms > 0:
            network = network ** media.resistor(self.coil_ohms)
        network = network ** media.shunt_capacitor(self.pads_farad)
        if self.pads_siemens > 0:
            network = network ** media.shunt_resistor(1 / self.pads_siemens)
        self.network = network
        (a, b), (c, d) = network.a[0]
        # V2 = E / (k0 + k1 Y), for a source of EMF E behind SOURCE_OHMS and a load Y at the pins
        self.k0 = a + SOURCE_OHMS * c
        self.k1 = b + SOURCE_OHMS * d

    @property
    def coil_q(self):
        return OMEGA * self.coil_henry / self.coil_ohms if self.coil_ohms > 0 else math.inf

    def pin_amplitude(self, emf, admittance):
        return emf / np.abs(self.k0 + self.k1 * admittance)


def emf(pav_dbm):
    """Peak differential EMF of a source behind SOURCE_OHMS with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pav_dbm / 10))


# LIMITER AND MONITOR

class Aux:
    def __init__(self, table):
        vout = table[:, 0]
        if len(vout) < 3 or np.any(np.diff(vout) <= 0):
            raise MeasurementError("the aux record's VOUT must rise")
        self.vout = vout
        self.limiter = table[:, 1]
        self.monitor = table[:, 2]

    def current(self, vout, limiter=True):
        vout = np.asarray(vout, dtype=float)
        if np.any(vout < self.vout[0]) or np.any(vout > self.vout[-1]):
            raise MeasurementError("VOUT lies outside the aux record")
        total = np.interp(vout, self.vout, self.monitor)
        if limiter:
            total = total + np.interp(vout, self.vout, self.limiter)
        return total


# THE MACRO

class Macro:
    """Rectifier, match and aux of one corner, with VOUT solved at each power and load."""

    def __init__(self, rectifier, match, aux):
        self.rectifier = rectifier
        self.match = match
        self.aux = aux
        self.rails = fine(rectifier.rails, RAIL_STEP)
        self.excess = fine(rectifier.excess, EXCESS_STEP)
        ohms, siemens, rest, susceptance = rectifier.evaluate(self.rails, self.excess, grid=True)
        vout = self.rails[:, None]
        self.amplitude = vout + self.excess[None, :]
        self.current = output_current(vout, self.amplitude, ohms, siemens)

        # the input conductance is the pin power over half the amplitude squared
        with np.errstate(invalid="ignore"):
            power = pin_power(vout, self.amplitude, self.current, ohms, siemens, rest)
            admittance = 2 * power / self.amplitude**2 + 1j * susceptance
            self.gain = match.pin_amplitude(1.0, admittance)
        self.gain[~np.isfinite(self.gain)] = 0.0

    def solve(self, pav_dbm, rload, limiter=True, cstore=100e-12):
        """The operating point reached from zero, and how many operating points there are.

        For each VOUT of the fine grid the pin amplitude is where the network's output
        meets the amplitude assumed. Every such amplitude that the node settles to (the
        network's output falling through the assumed one) is a branch, and on each branch
        VOUT balances where the rectifier's current meets the load and aux current.
        """
        drive = emf(pav_dbm)
        mismatch = drive * self.gain - self.amplitude
        sink = self.rails / rload + self.aux.current(self.rails, limiter)
        settles = (mismatch[:, :-1] > 0) & (mismatch[:, 1:] <= 0)
        width = max(1, int(settles.sum(axis=1).max()))
        balance = np.full((len(self.rails), width), np.nan)
        excess = np.full((len(self.rails), width), np.nan)

        for row in range(len(self.rails)):
            if mismatch[row, 0] <= 0:
                # the pins stay under the grid's lowest drive, where no charge flows forward
                balance[row, 0] = -np.inf
                continue
            hits = np.nonzero(settles[row])[0]
            if len(hits) == 0:
                # the pins swing past the grid, where the current is at least its top value
                if self.current[row, -1] > sink[row]:
                    balance[row, 0] = np.inf
                continue
            for branch, k in enumerate(hits):
                share = mismatch[row, k] / (mismatch[row, k] - mismatch[row, k + 1])
                excess[row, branch] = self.excess[k] + share * EXCESS_STEP
                with np.errstate(invalid="ignore"):
                    current = self.current[row, k] + share * (self.current[row, k + 1] - self.current[row, k])
                balance[row, branch] = current - sink[row] if np.isfinite(current) else np.inf

        where = f"{pav_dbm:g} dBm into {rload:g} Ohm"
        first = balance[:, 0]
        if np.isnan(first[0]):
            raise OutsideGrid("above", f"the pins swing past the grid at {self.rails[0]:.3g} V, {where}")
        if first[0] <= 0:
            raise OutsideGrid("below", f"VOUT stays under {self.rails[0]:.3g} V at {where}")
        if np.any(np.isnan(first)):
            undecided = self.rails[np.isnan(first)][0]
            raise OutsideGrid("above", f"the pins swing past the grid at {undecided:.3g} V, {where}")
        changes = np.nonzero(np.sign(first[:-1]) != np.sign(first[1:]))[0]
        if len(changes) == 0:
            raise OutsideGrid("above", f"VOUT rises past {self.rails[-1]:.3g} V at {where}")

        k = int(changes[0])
        if np.isfinite(first[k]) and np.isfinite(first[k + 1]):
            share = first[k] / (first[k] - first[k + 1])
            level = excess[k, 0] + share * (excess[k + 1, 0] - excess[k, 0])
        elif first[k + 1] == -np.inf:
            # VOUT settles where the pins fall to the grid's lowest drive, within one step
            share = mismatch[k, 0] / (mismatch[k, 0] - mismatch[k + 1, 0])
            level = self.excess[0]
        else:
            raise OutsideGrid("above", f"the operating point at {where} lies at the edge of the grid")
        vout = self.rails[k] + share * RAIL_STEP
        return self.point(pav_dbm, rload, vout, level, limiter, cstore, count_solutions(balance))

    def point(self, pav_dbm, rload, vout, excess, limiter, cstore, solutions):
        ohms, siemens, rest, susceptance = self.rectifier.evaluate(vout, excess)
        amplitude = vout + excess
        i_aux = float(self.aux.current(vout, limiter))
        i_load = vout / rload

        # at the operating point the rectifier's current is exactly what the load and aux take
        current = i_load + i_aux
        p_pins = float(pin_power(vout, amplitude, current, ohms, siemens, rest))
        _, reverse, forward_square, reverse_square = conduction(amplitude, vout)
        i_reverse = float(siemens * reverse)
        p_available = 1e-3 * 10 ** (pav_dbm / 10)

        # VOUT falls between the two charge pulses of a cycle under the load and the aux
        # current, and under the reverse leak, whose charge flows while the pins are below it
        half = 0.5 / rf.FREQUENCY
        pulse = (np.pi - 2 * math.asin(min(1.0, vout / amplitude))) / OMEGA
        ripple = (current * (half - pulse) + i_reverse * half) / cstore
        return {
            "pav_dbm": pav_dbm,
            "rload": rload,
            "vout": float(vout),
            "amplitude": float(amplitude),
            "p_pins": p_pins,
            "pce": float(measure.efficiency(vout * i_load, p_pins)),
            "match": p_pins / p_available,
            "i_aux": i_aux,
            "i_reverse": i_reverse,
            "ripple": float(ripple),
            "loss_forward": float(forward_square / ohms) if ohms > 0 else 0.0,
            "loss_reverse": float(siemens * reverse_square),
            "loss_rest": float(rest),
            "forward_ohms": float(ohms),
            "reverse_siemens": float(siemens),
            "input_ohms": 0.5 * float(amplitude) ** 2 / p_pins,
            "input_farad": float(susceptance) / OMEGA,
            "solutions": solutions,
        }


def fine(grid, step):
    points = np.arange(grid[0], grid[-1] + step / 2, step)
    points[-1] = min(points[-1], grid[-1])
    return points


class OutsideGrid(MeasurementError):
    """No operating point inside the rectifier's grid; side is "below" or "above"."""

    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


def count_solutions(balance):
    """Sign changes of the current balance along VOUT, on every amplitude branch."""
    count = 0
    for column in balance.T:
        for low, high in zip(column[:-1], column[1:]):
            if not (np.isnan(low) or np.isnan(high)) and np.sign(low) != np.sign(high):
                count += 1
    return count


def load(folder):
    rectifier = Rectifier(read_record(os.path.join(folder, RECTIFIER_RECORD), RECTIFIER_NAMES, 16))
    match = Match(read_record(os.path.join(folder, MATCH_RECORD), MATCH_NAMES))
    aux = Aux(read_record(os.path.join(folder, AUX_RECORD), AUX_NAMES, 3))
    return Macro(rectifier, match, aux)


# DYNAMIC RANGE

def pce_curve(macro, powers, rload, limiter):
    """Operating points in rising power, from the first above the grid's lowest VOUT
    up to the first that does not solve."""
    points = []
    for pav_dbm in powers:
        try:
            points.append(macro.solve(pav_dbm, rload, limiter))
        except OutsideGrid as error:
            if points:
                break
            if error.side != "below":
                raise
    if not points:
        raise MeasurementError(f"no power of the sweep solves into {rload:g} Ohm")
    return points


def band(points, share=0.8):
    """Ends of the span of available power around the peak where PCE holds share of it."""
    points = sorted(points, key=lambda point: point["pav_dbm"])
    return measure.band([point["pav_dbm"] for point in points], [point["pce"] for point in points], share)


def dynamic_range(points):
    low, high = band(points)
    return 10 ** ((high - low) / 10)
