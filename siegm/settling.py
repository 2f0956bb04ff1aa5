import bisect
import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

# NODES
# Both halves of the integration phase: the input plates of Cs, the summing
# nodes, the first-stage outputs, the nodes between Rz and Cc, the outputs,
# the pair's common source and the first stage's averaging node. The side
# named p holds the output outp, its first-stage output d1 and the summing
# node inn that Ci feeds back to.
NODES = ("plate_p", "plate_n", "inn", "inp", "d1", "d2", "z1", "z2", "outp", "outn", "tail", "cmg")
PLATE_P, PLATE_N, INN, INP, D1, D2, Z1, Z2, OUTP, OUTN, TAIL, CMG = range(len(NODES))
SIDES = ((PLATE_P, INN, INP, D1, Z1, OUTP), (PLATE_N, INP, INN, D2, Z2, OUTN))  # plate, summing, gate, drain, Rz-Cc, output

STEERED = 0.9            # share of the tail current that marks the pair as steered
QUIET_SHARE = 0.01       # share of the tail current below which the pair counts as near its bias
QUIET = 1e-9             # time the pair must stay near its bias before the coarse step takes over
RELEASED = 0.1           # steering below which the pair has let go of the tail, where the envelope starts


class SettlingError(ValueError):
    """A network the settling model can't step, or a step that does not settle."""


@dataclass
class Curve:
    """Large-signal current of a device against its gate drive, both about the bias; flat past its ends."""

    volts: np.ndarray
    amps: np.ndarray

    def __post_init__(self):
        # plain lists, because the step calls this a few thousand times with
        # one value, where numpy's overhead would dominate
        self._volts, self._amps = [float(value) for value in self.volts], [float(value) for value in self.amps]

    def __call__(self, value):
        volts, amps = self._volts, self._amps
        if value <= volts[0]:
            return amps[0]
        if value >= volts[-1]:
            return amps[-1]
        index = bisect.bisect_right(volts, value) - 1
        slope = (amps[index + 1] - amps[index]) / (volts[index + 1] - volts[index])
        return slope * (value - volts[index]) + amps[index]


@dataclass
class Network:
    """miller_ota in the integration phase, both halves, in SI units and as deviations from the bias.

    Each device is its transconductance, its output conductance and its capacitances; a drain current is
    gm v - cdg dv/dt about the bias, and the pair and the second stage follow their large-signal curves when
    given. cmfb follows the unity-gain law of the testbench, so the PMOS loads see the outputs' common mode."""

    cs: float
    ci: float
    r_switch: float
    c_input: float         # wiring on each summing node
    cgs1: float
    cgb1: float
    cgd1: float
    cdg1: float
    gm1: float
    gds1: float
    body: float            # gmb/gm of the pair, whose wells sit at vdd
    c_tail: float          # common source to ground, besides the pair's cgs
    g_tail: float
    g_load: float          # cascoded load seen from each first-stage output
    gm_load: float         # bottom load, whose gate is the averaging node
    c1: float              # each first-stage output to ground: second-stage gate, drains, wiring, rhigh body
    r_cm: float
    c_damping: float
    c_middle: float        # averaging node to ground
    rz: float
    cc: float
    cgd2: float
    cdg2: float
    gm2: float
    g2: float
    c_output: float        # each output to ground: next Cs, drains, wiring
    c_sense: float
    gm_cmfb: float         # PMOS load
    tail: float = math.inf
    second_current: float = math.inf
    pair_curve: Curve | None = None
    second_curve: Curve | None = None
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        for name in ("cs", "ci", "gm1", "c1", "r_cm", "cc", "gm2", "g2", "c_output", "c_middle", "tail",
                     "second_current"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0):
                raise SettlingError(f"{name} = {value!r}; a positive number is needed")
        for name in ("r_switch", "c_input", "cgs1", "cgb1", "cgd1", "cdg1", "gds1", "body", "c_tail", "g_tail",
                     "g_load", "gm_load", "c_damping", "rz", "cgd2", "cdg2", "c_sense", "gm_cmfb"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise SettlingError(f"{name} = {value!r}; a number of at least zero is needed")
        if self.pair_curve is not None and not (math.isfinite(self.tail) and self.c_tail + self.cgs1 > 0):
            raise SettlingError("a pair on its large-signal curve needs its tail current and a capacitance on its "
                                "common source")

    # MATRICES
    def matrices(self):
        """C, G, the input column and the nonlinear-current columns of C v' + G v = b u + n."""
        if "matrices" in self._cache:
            return self._cache["matrices"]
        size = len(NODES)
        c = np.zeros((size, size))
        g = np.zeros((size, size))

        def two(matrix, one, other, value):
            matrix[one, one] += value
            if other is not None:
                matrix[other, other] += value
                matrix[one, other] -= value
                matrix[other, one] -= value

        def source(into, control, value, matrix=g):
            # a current value * v(control) into a node
            matrix[into, control] -= value

        # A switch or Rz of zero ohms is drawn as a milliohm, which the exact
        # discretisation steps without trouble.
        switch = 1 / max(self.r_switch, 1e-3)
        drive = np.zeros(size)
        for index, (plate, summing, gate, drain, middle, output) in enumerate(SIDES):
            two(g, plate, None, switch)
            drive[plate] = switch if index == 0 else -switch
            two(c, plate, summing, self.cs)
            two(c, summing, output, self.ci)
            two(c, summing, None, self.c_input)

            # pair device with its gate here and its drain on this side
            two(c, gate, TAIL, self.cgs1)
            two(c, gate, None, self.cgb1 + self.cgd1)
            c[gate, drain] -= self.cgd1
            source(drain, gate, self.cdg1, c)
            source(drain, gate, -self.gm1)
            source(drain, TAIL, self.gm1 * (1 + self.body))
            source(TAIL, gate, self.gm1)
            source(TAIL, TAIL, -self.gm1 * (1 + self.body))
            two(g, drain, TAIL, self.gds1)

            # first-stage output: loads, averaging, second stage, compensation
            two(c, drain, None, self.c1)
            two(g, drain, None, self.g_load)
            source(drain, CMG, -self.gm_load)
            two(g, drain, CMG, 1 / self.r_cm)
            two(c, drain, CMG, self.c_damping)
            two(c, drain, output, self.cgd2)
            c[output, drain] += self.cgd2
            source(output, drain, self.cdg2, c)
            source(output, drain, -self.gm2)
            two(g, drain, middle, 1 / max(self.rz, 1e-3))
            two(c, middle, output, self.cc)

            # output with its loads, and the PMOS load on the outputs' common mode
            two(c, output, None, self.c_output)
            two(g, output, None, self.g2)
            c[output, output] += self.c_sense
            for other in (OUTP, OUTN):
                source(output, other, -self.gm_cmfb / 2)
                c[output, other] -= self.c_sense / 2
        two(c, TAIL, None, self.c_tail)
        two(g, TAIL, None, self.g_tail)
        two(c, CMG, None, self.c_middle)
        currents = np.zeros((size, 4))
        currents[[D1, D2], [0, 1]] = 1.0
        currents[TAIL, [0, 1]] = -1.0
        currents[[OUTP, OUTN], [2, 3]] = -1.0
        self._cache["matrices"] = (c, g, drive, currents)
        return self._cache["matrices"]

    def system(self):
        """v' = A v + p u + q n of the network."""
        if "system" not in self._cache:
            c, g, drive, currents = self.matrices()
            try:
                solved = np.linalg.solve(c, np.column_stack([-g, drive, currents]))
            except np.linalg.LinAlgError:
                raise SettlingError("the capacitance matrix of the network is singular") from None
            size = len(NODES)
            self._cache["system"] = (solved[:, :size], solved[:, size], solved[:, size + 1:])
        return self._cache["system"]

    def poles(self, differential=True):
        """Natural frequencies in rad/s of the differential (or common) mode, without the zeros of charge
        conservation on the summing nodes."""
        values, vectors = np.linalg.eig(self.system()[0])
        odd = np.abs(vectors[OUTP] + vectors[OUTN]) + np.abs(vectors[INN] + vectors[INP]) + np.abs(vectors[D1] + vectors[D2])
        even = np.abs(vectors[OUTP] - vectors[OUTN]) + np.abs(vectors[INN] - vectors[INP]) + np.abs(vectors[D1] - vectors[D2])
        kept = (odd < even) if differential else (even <= odd)
        scale = np.max(np.abs(values))
        return np.sort_complex(values[kept & (np.abs(values) > 1e-9 * scale)])

    def jump(self, sample):
        """Differential change of every node the instant the input plates drop a differential sample, before any
        current flows through a conductance."""
        c = self.matrices()[0]
        rest = [index for index in range(len(NODES)) if index not in (PLATE_P, PLATE_N)]
        moved = np.zeros(len(NODES))
        moved[PLATE_P], moved[PLATE_N] = -sample / 2, sample / 2
        changes = np.linalg.solve(c[np.ix_(rest, rest)], -c[rest][:, [PLATE_P, PLATE_N]] @ moved[[PLATE_P, PLATE_N]])
        return {NODES[index]: value for index, value in zip(rest, changes)}

    # STEP
    def _drives(self, state):
        """Source-gate voltage of each pair device about the bias."""
        common = state[TAIL] * (1 + self.body)
        return common - state[INP], common - state[INN]

    def _nonlinear(self, state):
        """Currents beyond the linear parts (into d1 and d2 from the pair, out of outp and outn), and the pair's
        steering (I1 - I2) / (I1 + I2)."""
        first, second = self._drives(state)
        if self.pair_curve is None:
            one, other = self.gm1 * first, self.gm1 * second
        else:
            one, other = self.pair_curve(first), self.pair_curve(second)
        if self.second_curve is None:
            outp = outn = 0.0
        else:
            outp = self.second_curve(state[D1]) - self.gm2 * state[D1]
            outn = self.second_curve(state[D2]) - self.gm2 * state[D2]
        currents = np.array([one - self.gm1 * first, other - self.gm1 * second, outp, outn])
        return currents, (one - other) / (one + other + self.tail)

    def steering(self, state):
        """(I1 - I2) / (I1 + I2) of the pair in a state."""
        return self._nonlinear(state)[1]

    def _steps(self, dt):
        key = ("steps", dt)
        if key not in self._cache:
            a, p, q = self.system()
            size = a.shape[0]
            inputs = np.column_stack([p, q])
            block = np.zeros((size + inputs.shape[1], size + inputs.shape[1]))
            block[:size, :size] = a * dt
            block[:size, size:] = inputs * dt
            exponential = scipy.linalg.expm(block)
            self._cache[key] = (exponential[:size, :size], exponential[:size, size], exponential[:size, size + 1:])
        return self._cache[key]

    def step(self, sample, tolerance=1e-3, horizon=61e-9, window=5e-9, edge=50e-12, fine=5e-12, coarse=50e-12):
        """Differential output after the input plates, holding a differential sample, return to the common
        mode over a linear edge from t = 0.

        Each step is exact for the linear network, with the nonlinear currents taken as the mean of their
        values at both ends (one predictor and one corrector). The step is fine until the pair has stayed
        near its bias for QUIET, and coarse from there. The final value is the mean of the last window before
        the horizon, and the settling time the last exit of the tolerance band, a fraction of the output's
        change, both as the transient bench takes them."""
        if not (isinstance(sample, (int, float)) and math.isfinite(sample) and sample != 0):
            raise SettlingError(f"sample {sample!r}; a nonzero number is needed")
        if not (0 < tolerance < 1 and 0 < window < horizon and 0 < fine <= edge < horizon and fine <= coarse):
            raise SettlingError("tolerance, window, edge, steps and horizon are out of order")
        state = np.zeros(len(NODES))
        state[PLATE_P], state[PLATE_N] = sample / 2, -sample / 2
        times, outputs = [0.0], [0.0]
        steered, quiet_since, time, dt = 0.0, None, 0.0, fine
        quiet_state, quiet_time, last_share, last_state = None, None, 1.0, state
        transition, forced, nonlinear = self._steps(dt)
        now = self._nonlinear(state)[0]
        while time < horizon:
            drive = sample / 2 * max(0.0, 1 - (time + dt / 2) / edge)
            free = transition @ state + forced * drive
            after = self._nonlinear(free + nonlinear @ now)[0]
            state = free + nonlinear @ ((now + after) / 2)
            now, share = self._nonlinear(state)
            share = abs(share)
            time += dt
            times.append(time)
            outputs.append(state[OUTP] - state[OUTN])
            if share > STEERED:
                steered += dt
            if quiet_state is None and time > edge and share < RELEASED:
                # the state where the pair first lets go, between the two
                # samples, so that it moves smoothly with the design
                fraction = (last_share - RELEASED) / (last_share - share) if last_share > share else 1.0
                quiet_state, quiet_time = last_state + fraction * (state - last_state), time - dt + fraction * dt
            last_share, last_state = share, state
            if dt == coarse:
                continue
            if time < edge or share > QUIET_SHARE:
                quiet_since = None
            elif quiet_since is None:
                quiet_since = time
            elif time - quiet_since >= QUIET:
                dt = coarse
                transition, forced, nonlinear = self._steps(dt)
        times, outputs = np.array(times), np.array(outputs)

        final = float(np.mean(np.interp(np.linspace(horizon - window, horizon, 501), times, outputs)))
        band = tolerance * abs(final)
        outside = np.flatnonzero(np.abs(outputs - final) > band)
        if outside.size == 0:
            settle = 0.0
        elif times[outside[-1]] >= horizon - window:
            raise SettlingError(f"the step has not settled {(horizon - window) * 1e9:.3g} ns after the edge")
        else:
            last = outside[-1]
            one, two = abs(outputs[last] - final) - band, abs(outputs[last + 1] - final) - band
            settle = times[last] + (times[last + 1] - times[last]) * one / (one - two)
        wrong_way = max(0.0, -float(np.min(outputs * math.copysign(1.0, final))))
        # a pair that never came near its bias leaves only the last exit
        envelope = settle if quiet_state is None else self._envelope(quiet_state - state, quiet_time, band, settle)
        return {"settle": settle, "envelope": envelope, "final": final,
                "steered": steered, "wrong_way": wrong_way, "times": times, "outputs": outputs}

    def _envelope(self, state, start, band, exit_time, horizon=61e-9):
        """Last time the envelope of the output's error from a state, taken from the settled state, lies outside
        the band, or the last exit where the error is inside the band from that state on.

        The envelope holds each ringing pair of modes at its magnitude and keeps the real modes as they are,
        signs and all, because a doublet's two modes nearly cancel. The last exit of the band jumps by half a
        period when a peak of the ring crosses the band's edge, but the envelope moves smoothly with the
        design, so a search can follow it. It lies no earlier than the last exit of the linear network, whose
        peaks touch it."""
        values, vectors = np.linalg.eig(self.system()[0])
        try:
            weights = np.linalg.solve(vectors, state.astype(complex))
        except np.linalg.LinAlgError:
            raise SettlingError("the network's modes are not independent") from None
        moving = np.abs(values) > 1e-9 * np.max(np.abs(values))
        if np.any(values.real[moving] >= 0):
            raise SettlingError("a mode of the network does not decay")
        sizes = ((vectors[OUTP] - vectors[OUTN]) * weights)[moving]
        values = values[moving]
        ringing = np.abs(values.imag) > 1e-6 * np.abs(values)

        def error(times):
            delay = np.subtract.outer(np.atleast_1d(times), start)
            real = np.exp(np.multiply.outer(delay, values[~ringing])) @ sizes[~ringing]
            ring = np.exp(np.multiply.outer(delay, values[ringing].real)) @ np.abs(sizes[ringing])
            return np.abs(real.real) + ring

        grid = np.linspace(start, horizon, 2001)
        outside = np.flatnonzero(error(grid) > band)
        if outside.size == 0:
            return exit_time
        if outside[-1] == grid.size - 1:
            raise SettlingError(f"the envelope of the step has not settled by {horizon * 1e9:.3g} ns")
        if outside[-1] == 0 and error(start)[0] <= band:
            return exit_time
        low, high = grid[outside[-1]], grid[outside[-1] + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if error(middle)[0] > band:
                low = middle
            else:
                high = middle
        return max(exit_time, high)


# LARGE-SIGNAL CURVES
def _current(device, l_um, vds, vsb, finger_um, count):
    axis = device.vgs_axis
    amps = np.asarray(device.figures(l_um, axis, vds, vsb, finger_um, ("id_w",))["id_w"], dtype=float)
    amps = amps * finger_um * count
    if not np.all(np.isfinite(amps)) or not amps[-1] > amps[0]:
        raise SettlingError(f"{device.device} current does not rise along VGS at L = {l_um} um")
    # Leakage makes the current flat or slightly falling near VGS = 0, where
    # a device counts as off anyway.
    logs = np.log(np.maximum.accumulate(np.maximum(amps, 1e-30)))

    def at(vgs):
        clipped = np.clip(vgs, axis[0], axis[-1])
        return np.exp(np.interp(clipped, axis, logs))
    return at


def _grid(span, points):
    # geometric towards zero, so that the curvature near the bias is followed
    # as closely as the slope
    side = np.geomspace(1e-5, span, points)
    return np.concatenate([-side[::-1], [0.0], side])


def pair_curve(device, point, vsb, span=0.5, points=150):
    """Current of one pair device about its bias against its source-gate voltage about the bias, at the
    pair's VSD and VSB, scaled along its input so that its slope at zero is the pair's gm."""
    current = _current(device, point["l_um"], point["vds"], vsb, point["finger_um"], point["fingers"])
    volts = _grid(span, points)
    amps = current(point["vgs"] + volts) - current(point["vgs"])
    return _scaled(volts, amps, point["gm"])


def stage_curve(device, point, span=0.5, points=150):
    """Drain current of the second stage about its bias against its gate, with its load a fixed current."""
    return pair_curve(device, point, 0.0, span, points)


def _scaled(volts, amps, gm):
    middle = volts.size // 2
    slope = (amps[middle + 1] - amps[middle - 1]) / (volts[middle + 1] - volts[middle - 1])
    if not slope > 0:
        raise SettlingError("a stage whose current does not rise with its input")
    return Curve(volts * slope / gm, amps)
