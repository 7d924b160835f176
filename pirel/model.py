"""Converter model of one part, built from its block figures and a sensor part."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from pirel.figures import CODES
from pirel.sensor import SLOPE_KELVIN, nernst

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = 1 / 32768

# noise integration grid
LOBE_POINTS = 16
IMAGE_POINTS = 257


class TableRangeError(ValueError):
    """An operating point lies outside a block table."""


def _inside(name, values, low, high):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableRangeError(f"{name} holds a value that is not finite")
    if values.size and (values.min() < low or values.max() > high):
        raise TableRangeError(
            f"{name} spans {values.min():.6g} to {values.max():.6g}, "
            f"outside its table's {low:.6g} to {high:.6g}"
        )


def _ascending(name, grid):
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 4 or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{name} must be ascending with at least four entries")
    return grid


def _points(*values):
    arrays = np.broadcast_arrays(*[np.asarray(value, dtype=float) for value in values])
    return arrays[0].shape, [array.ravel() for array in arrays]


def _codes(code):
    code = np.asarray(code, dtype=float)
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code >= CODES):
        raise ValueError(f"a trim code is an integer in 0..{CODES - 1}, got {code!r}")
    return code.astype(int)


def _even_cycles(cycles):
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles <= 0 or cycles % 2:
        raise ValueError(f"cycles must be a positive even integer, got {cycles!r}")
    return int(cycles)


def _side_mean(numerator, denominator):
    return 0.5 * (numerator[0] / denominator[0] + numerator[1] / denominator[1])


class _TemperatureAxis:
    """Linear interpolation between the tables' temperatures."""

    def __init__(self, temps_c):
        self.temps = np.asarray(temps_c, dtype=float)

    def weights(self, temp_c):
        _inside("temperature (°C)", temp_c, self.temps[0], self.temps[-1])
        index = np.searchsorted(self.temps, temp_c, side="right") - 1
        index = np.clip(index, 0, self.temps.size - 2)
        low, high = self.temps[index], self.temps[index + 1]
        return index, (temp_c - low) / (high - low)

    def line(self, values, temp_c):
        index, weight = self.weights(temp_c)
        values = np.asarray(values, dtype=float)
        return (1 - weight) * values[index] + weight * values[index + 1]

    def blend(self, rows, temp_c):
        """Rows of shape (temperatures, points), each point at its own temperature."""
        index, weight = self.weights(temp_c)
        points = np.arange(temp_c.size)
        return (1 - weight) * rows[index, points] + weight * rows[index + 1, points]


class _Follower:
    """Follower output against its gate, cubic in voltage and linear in temperature."""

    def __init__(self, name, grid, table, axis):
        self.name = name
        self.grid = _ascending(f"{name} grid", grid)
        self.spline = CubicSpline(self.grid, np.asarray(table, dtype=float), axis=1)
        self.slope = self.spline.derivative()
        self.axis = axis

    def _check(self, gate):
        _inside(f"{self.name} gate voltage (V)", gate, self.grid[0], self.grid[-1])

    def __call__(self, gate, temp_c):
        self._check(gate)
        return self.axis.blend(self.spline(gate), temp_c)

    def gain(self, gate, temp_c):
        self._check(gate)
        return self.axis.blend(self.slope(gate), temp_c)


@dataclass
class Conversion:
    """Ones of a conversion, and its decisions by cycle (cycle 1 first)."""

    ones: np.ndarray
    bits: np.ndarray
    cycles: int


def _integrate(hold, transfer, step_zero, step_one, cycles):
    """First-order incremental conversion of many points at once.

    Cycle 0 resets the integrator. The decision of cycle k reads the state left by the phi2 of
    cycle k - 1, so the first one is 0, and decisions 1 to N are counted. Each step holds its
    CHOP-low value in row 0 (cycles 1 to N/2) and its CHOP-high value in row 1.
    """
    cycles = _even_cycles(cycles)
    state = np.zeros(hold.shape)
    ones = np.zeros(hold.shape, dtype=int)
    bits = np.zeros((cycles,) + hold.shape, dtype=bool)

    for cycle in range(1, cycles + 1):
        chop = 0 if cycle <= cycles // 2 else 1
        bit = state > 0
        ones += bit
        bits[cycle - 1] = bit
        state = hold * state + transfer * np.where(bit, step_one[chop], step_zero[chop])
    return ones, bits


def sinc_kernel(freq, cycles, period=PERIOD):
    """|sin(πfNT)/(N·sin(πfT))|², the response of an N-sample average, with 1 at f = 0."""
    x = np.pi * np.asarray(freq, dtype=float) * period
    numerator = np.sin(cycles * x)
    denominator = cycles * np.sin(x)
    safe = np.where(denominator == 0, 1.0, denominator)
    return np.where(denominator == 0, 1.0, (numerator / safe) ** 2)


def follower_noise_variance(freq, psd, cycles, period=PERIOD):
    """σ² = ∫ S(f)·|sin(πfNT)/(N·sin(πfT))|² df over a one-sided PSD, per row of psd.

    The kernel repeats every 1/T and is even, so every image of S above 1/T is folded onto 0 to
    1/(2T) and integrated there. The base band is integrated on a grid of LOBE_POINTS per sinc
    lobe, with the table's own frequencies added. The folded images are smooth across the band,
    so they are summed on a coarse grid and interpolated onto the fine one. S is held at its first
    value below the table and is zero above it.
    """
    freq = np.asarray(freq, dtype=float)
    rows = np.atleast_2d(np.asarray(psd, dtype=float))
    if freq.ndim != 1 or freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise frequencies must be positive and ascending")
    if rows.shape[-1] != freq.size or np.any(~np.isfinite(rows)) or np.any(rows <= 0):
        raise ValueError("a noise PSD must be positive and match its frequencies")
    rate = 1 / period
    if freq[-1] < rate:
        raise ValueError(
            f"the noise table stops at {freq[-1]:.4g} Hz, below the {rate:.6g} Hz sampling rate, "
            "so its aliasing cannot be judged"
        )
    cycles = int(cycles)
    half = rate / 2

    grid = np.linspace(0, half, LOBE_POINTS * cycles // 2 + 1)
    grid = np.union1d(grid, freq[freq < half])
    kernel = sinc_kernel(grid, cycles, period)

    coarse = np.linspace(0, half, IMAGE_POINTS)
    images = np.arange(1, int(np.ceil((freq[-1] + half) / rate)) + 1)[:, None] * rate
    log_freq = np.log(freq)

    variances = []
    for row in rows:
        log_psd = np.log(row)

        def density(f):
            value = np.exp(np.interp(np.log(np.maximum(f, freq[0])), log_freq, log_psd))
            return np.where(f > freq[-1], 0.0, value)

        folded = (density(images - coarse) + density(images + coarse)).sum(axis=0)
        total = density(grid) + np.interp(grid, coarse, folded)
        variances.append(trapezoid(total * kernel, grid))
    return np.array(variances)


class Converter:
    """The converter of one part at one process and supply.

    Every input broadcasts, so one call converts many operating points. Temperatures are in °C
    and voltages in volts.
    """

    def __init__(self, figures, part):
        self.figures = figures.check()
        self.part = tuple(float(value) for value in part)
        self.axis = _TemperatureAxis(figures.temps_c)
        self.vext = float(figures.vrh - figures.vrl)

        # capacitor ratios, each the mean of its two sides
        caps = figures.caps
        self.ratio_in = _side_mean(caps.c_in, caps.c_int)
        self.ratio_bg = _side_mean(caps.c_bg, caps.c_int)
        self.ratio_ext = _side_mean(caps.c_ext, caps.c_int)

        # C_active/C_int of the banks that switch in each mode, the idle bank holding its summing plates at VCM
        self.active_ph = self.ratio_in + self.ratio_bg
        self.active_temperature = self.ratio_bg + self.ratio_ext

        # tables
        self.fe_p = _Follower("FE_P", figures.nernst_grid, figures.fe_p, self.axis)
        self.fe_n = _Follower("FE_N", figures.refg_grid, figures.fe_n, self.axis)
        self.dac_refg = np.asarray(figures.dac_refg, dtype=float)
        self._follower_variance = {}

    # operating point

    def nernst_voltage(self, ph, temp_c):
        return nernst(ph, np.asarray(temp_c) + KELVIN, self.part)

    def refg(self, code, temp_c):
        shape, (code, temp_c) = _points(code, temp_c)
        rows = self.dac_refg[:, _codes(code)]
        return self.axis.blend(rows, temp_c).reshape(shape)

    def input_voltage(self, ph, temp_c, code):
        """V_in = FE_P(Nernst(pH, T)) − FE_N(REFG(code, T))."""
        shape, (ph, temp_c, code) = _points(ph, temp_c, code)
        v_p = self.fe_p(self.nernst_voltage(ph, temp_c), temp_c)
        v_n = self.fe_n(self.refg(code, temp_c), temp_c)
        return (v_p - v_n).reshape(shape)

    def _chopped(self, low, high, temp_c):
        """A figure's CHOP-low and CHOP-high tables, each on the temperature axis at temp_c."""
        temp_c = np.asarray(temp_c, dtype=float)
        flat = temp_c.ravel()
        return self.axis.line(low, flat).reshape(temp_c.shape), self.axis.line(high, flat).reshape(temp_c.shape)

    def dvbe(self, temp_c):
        """Chopped ΔVBE with CHOP low and with CHOP high."""
        return self._chopped(self.figures.dvbe_chop_low, self.figures.dvbe_chop_high, temp_c)

    def ota_offset(self, temp_c):
        """The OTA's input-referred offset Vos with CHOP low and with CHOP high."""
        return self._chopped(self.figures.ota_offset_chop_low, self.figures.ota_offset_chop_high, temp_c)

    def leakage(self, temp_c, active):
        """Hold and transfer factors of one cycle for the OTA's finite DC gain A0.

        active is C_a/C_int, where C_a is a side's active banks (C_in + C_bg in pH mode, C_bg + C_ext in
        temperature mode). Only these join the summing node in phi2, because the idle bank holds its summing
        plates at VCM in both phases. With v_out = A0·(v_inp − v_inn + Vos), the summing nodes sit at
        Vos − v/A0 apart, and charge conservation over phi2 gives

            v(n)·(1 + (1 + C_a/C_int)/A0) = v(n−1)·(1 + 1/A0) + ΔQ/C_int + (C_a/C_int)·Vos,

        which is the finite-gain integrator of Temes, "Finite amplifier gain and bandwidth effects in
        switched-capacitor filters" (IEEE Journal of Solid-State Circuits, 1980), with the offset's step
        added. So v(n) = hold·v(n−1) + transfer·(ΔQ/C_int + (C_a/C_int)·Vos). In phi1 the banks are on VCM
        and C_int is alone on the summing node, so the state holds and that phase adds no factor.

        The output also carries the summing nodes' Vos − v/A0 itself, which steps by Vos_high − Vos_low once at
        the chopper swap and sets the state left by the reset. Both shift the state once by a few millivolts,
        far less than a reference step, so they are left out.
        """
        temp_c = np.asarray(temp_c, dtype=float)
        gain = self.axis.line(self.figures.ota_gain, temp_c.ravel()).reshape(temp_c.shape)
        transfer = 1 / (1 + (1 + active) / gain)
        hold = (1 + 1 / gain) * transfer
        return hold, transfer

    # conversions

    def ph_conversion(self, ph, temp_c, code, cycles):
        """pH mode: +(C_in/C_int)·V_in + ((C_in + C_bg)/C_int)·Vos each cycle, and ∓(C_bg/C_int)·ΔVBE for a
        decision of 1 or 0.

        ΔVBE and Vos are those of the cycle's chopper state.
        """
        shape, (ph, temp_c, code) = _points(ph, temp_c, code)
        v_in = self.input_voltage(ph, temp_c, code)
        dvbe = np.stack(self.dvbe(temp_c))
        vos = np.stack(self.ota_offset(temp_c))
        hold, transfer = self.leakage(temp_c, self.active_ph)

        signal = self.ratio_in * v_in + self.active_ph * vos
        reference = self.ratio_bg * dvbe
        ones, bits = _integrate(hold, transfer, signal + reference, signal - reference, cycles)
        return Conversion(ones.reshape(shape), bits.reshape((cycles,) + shape), int(cycles))

    def temperature_conversion(self, temp_c, cycles):
        """Temperature mode: +(C_bg/C_int)·ΔVBE + ((C_bg + C_ext)/C_int)·Vos each cycle, and −(C_ext/C_int)·Vext
        for a decision of 1.

        ΔVBE and Vos are those of the cycle's chopper state.
        """
        shape, (temp_c,) = _points(temp_c)
        dvbe = np.stack(self.dvbe(temp_c))
        vos = np.stack(self.ota_offset(temp_c))
        hold, transfer = self.leakage(temp_c, self.active_temperature)

        signal = self.ratio_bg * dvbe + self.active_temperature * vos
        reference = self.ratio_ext * self.vext
        ones, bits = _integrate(hold, transfer, signal, signal - reference, cycles)
        return Conversion(ones.reshape(shape), bits.reshape((cycles,) + shape), int(cycles))

    def full_scale(self, ph, temp_c, code):
        """|C_in·V_in/(C_bg·ΔVBE)|, taken on the smaller ΔVBE of the two chopper states."""
        v_in = self.input_voltage(ph, temp_c, code)
        low, high = self.dvbe(np.broadcast_to(temp_c, v_in.shape))
        return np.abs(self.ratio_in * v_in / (self.ratio_bg * np.minimum(low, high)))

    def offset_share(self, temp_c):
        """|(C_in + C_bg)·Vos/(C_bg·ΔVBE)|, the OTA offset's share of full scale in a pH conversion.

        Each chop half is taken on its own Vos and ΔVBE, and the larger share of the two is returned.
        """
        dvbe = np.stack(self.dvbe(temp_c))
        vos = np.stack(self.ota_offset(temp_c))
        return np.abs(self.active_ph * vos / (self.ratio_bg * dvbe)).max(axis=0)

    # noise

    def ktc_variance(self, temp_c, cycles):
        """kT/C of a pH conversion at the converter input (V²).

        Each side's active banks (C_in and C_bg) take kT·C of charge noise when their summing plates
        open in phi1 and again at the end of phi2. C_ext holds its summing plates at VCM in pH mode,
        so it adds none. The noise is white from cycle to cycle, so the conversion averages it over N.
        """
        caps = self.figures.caps
        active = sum(caps.c_in) + sum(caps.c_bg)
        c_in = np.mean(caps.c_in)
        kelvin = np.asarray(temp_c, dtype=float) + KELVIN
        return 2 * BOLTZMANN * kelvin * active / c_in**2 / int(cycles)

    def follower_variance(self, temp_c, cycles):
        """Follower noise of a pH conversion at the converter input (V²), linear in temperature."""
        cycles = int(cycles)
        if cycles not in self._follower_variance:
            self._follower_variance[cycles] = follower_noise_variance(
                self.figures.noise_freq, self.figures.noise_psd, cycles
            )
        temp_c = np.asarray(temp_c, dtype=float)
        rows = self._follower_variance[cycles]
        return self.axis.line(rows, temp_c.ravel()).reshape(temp_c.shape)

    def noise(self, ph, temp_c, cycles):
        """Noise of one pH reading of N cycles, in volts at the converter input and in pH.

        This is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis:
        the kT/C of the switched islands, plus the follower's .noise PSD through the conversion's
        sinc response, whose repeats at multiples of 1/T take in the aliasing of the sampled
        follower noise. The pH figure divides by dV_in/dpH at the operating point.
        """
        shape, (ph, temp_c) = _points(ph, temp_c)
        variance = self.ktc_variance(temp_c, cycles) + self.follower_variance(temp_c, cycles)
        volts = np.sqrt(variance)

        slope = self.part[0] * (temp_c + KELVIN) / SLOPE_KELVIN
        sensitivity = self.fe_p.gain(self.nernst_voltage(ph, temp_c), temp_c) * slope
        return volts.reshape(shape), (volts / np.abs(sensitivity)).reshape(shape)


def conversion_count(figures, part, mode, temp_c, cycles, ph=7.0, code=128):
    """Ones of one conversion, pH (mode 0) or temperature (mode 1)."""
    model = Converter(figures, part)
    if mode == 0:
        return int(model.ph_conversion(ph, temp_c, code, cycles).ones)
    if mode == 1:
        return int(model.temperature_conversion(temp_c, cycles).ones)
    raise ValueError(f"mode is 0 (pH) or 1 (temperature), got {mode!r}")
