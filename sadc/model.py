# ==== model.py ====================================================================================
# behavioural model of the converter from its block figures
# ==================================================================================================

import hashlib
import math

import numpy as np

BITS          = 10
PAIRS         = 9
LSB_V         = 2.4 / 2**BITS
TCLK          = 62.5e-9
TFRAME        = 16 * TCLK
SOURCE_OHM    = 200.0        # the benches' input source, each side
BOLTZMANN     = 1.380649e-23
RIPPLE_PP     = 0.05         # the driver_ripple row's square on VDRV
RIPPLE_PERIOD = 200e-9
RIPPLE_EDGE   = 1e-9
RIPPLE_PHASES = (0.0, 62.5e-9, 125e-9, 187.5e-9)

REQUIRED = ("vref", "vcm", "temp", "array", "ctp_normal", "ctn_normal", "ctp_test", "ctn_test",
            "sharep_normal", "sharen_normal", "sharep_test", "sharen_test",
            "coupling_t", "coupling_v_per_v", "ron_vin", "ron_ohm", "lag_x", "lag_s", "leak_grid_v",
            "leak_a", "held_vin", "held_v", "topcharge_x", "topcharge_v", "noise_v", "offset_v", "plate_k", "plate_tau", "plate_left")


class ModelError(ValueError):
    """A block figure is missing or cannot be used."""


def noise_seed(corner, draw, purpose):
    """A fixed seed named by corner, draw and purpose ('tone_high', 'window', ...)."""
    name = f"sadc model noise, {corner}, draw {draw}, {purpose}"
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def _array(values, what, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{what} is empty or not finite")
    if shape is not None and array.shape != shape:
        raise ModelError(f"{what} has shape {array.shape}, not {shape}")
    return array


def _scalar(params, name):
    value = _array(params[name], name)
    if value.shape != ():
        raise ModelError(f"{name} is not one number")
    return float(value)


# ---- converter -----------------------------------------------------------------------------------
# One conversion, for each comparison k = 0..9 (d9 first):
#   v_res,k = v_s - sum_{j<k} D_j*(1 - r_j,k) + v_ripple(t_k) + v_droop(t_k) + v_os + n_k
#   s_k     = 1 if v_res,k > 0 (TOPP above TOPN)
#   v_s     = H(vin) + S(vin) - [(Ron(vinp) + Rs)*C_TP*dvinp/dt - (Ron(vinn) + Rs)*C_TN*dvinn/dt]
#             - T_0*(dvinp/dt - dvinn/dt) + n_kTC
# H is the held core's transfer, taken on the whole core at the corner with vin = vinp - vinn. Each
# plate lags its input by (Ron + Rs)*C, from the sampler's on-resistance at its input, and by T_0
# more: the bottom plates' VCM switches in series with the array, less the gate drivers' delay,
# which ramps through the held core give. S(vin) is the charge that the top plates'
# nonlinear parasitics release as the plates move from the held input to VCM, over the plate
# capacitance. D_j is the differential top-plate step of the pair moved after decision j (pair
# 8 - j): with s_j = 1 its P plate goes from VCM to VSS and its N plate to VREF, with s_j = 0 the
# reverse; each top plate moves by the plates' couplings over its whole capacitance (p included),
# and takes a share of the other's move through the coupling between the two. r_j,k is the share
# of that step still unsettled at strobe k. n_k ~ N(0, sigma_cmp), n_kTC ~ N(0, kT/C_TP + kT/C_TN).
# Codes are offset binary, sum of s_k*2^(9-k).

class Converter:
    """The converter at one corner and one mismatch draw, from its block figures."""

    def __init__(self, params, noise=True, ripple=True):
        missing = [name for name in REQUIRED if name not in params]
        if missing:
            raise ModelError(f"block figures missing: {', '.join(missing)}")
        self.params = params
        self.noise = noise
        self.ripple = ripple
        self.vref, self.vcm = _scalar(params, "vref"), _scalar(params, "vcm")
        self.kelvin = _scalar(params, "temp") + 273.15

        # ---- top plates and plate steps --------------------------------------------------------
        self.ctp = {"normal": _scalar(params, "ctp_normal"), "test": _scalar(params, "ctp_test")}
        self.ctn = {"normal": _scalar(params, "ctn_normal"), "test": _scalar(params, "ctn_test")}
        for mode in ("normal", "test"):
            if not (self.ctp[mode] > 0 and self.ctn[mode] > 0):
                raise ModelError(f"top-plate capacitance of {mode} mode is not positive")
        # Each plate's capacitance with the other floating, and each plate's share of the other's
        # voltage, give both plates' whole capacitance and the coupling C_PN between them.
        self.plates = {}
        for mode in ("normal", "test"):
            share_p, share_n = _scalar(params, f"sharep_{mode}"), _scalar(params, f"sharen_{mode}")
            if not (0 <= share_p < 0.05 and 0 <= share_n < 0.05):
                raise ModelError(f"coupling between the top plates of {mode} mode out of range")
            whole_p = self.ctp[mode] / (1 - share_p * share_n)
            whole_n = self.ctn[mode] / (1 - share_p * share_n)
            self.plates[mode] = np.array([[whole_p, -share_p * whole_n], [-share_n * whole_p, whole_n]])
        self.coupling = self._couplings(params["array"])
        # step[mode][s][m]: differential top-plate move when pair m moves after a decision s
        self.step = {mode: {s: np.array([self._move(f"bp{m}", f"bn{m}", s, mode) for m in range(PAIRS)])
                            for s in (0, 1)} for mode in ("normal", "test")}
        # Ccal from VCM to +D (P plate to VREF, N to VSS) and to -D, with Ccal joined
        self.cal_step = {+1: self._move("calp_bot", "caln_bot", 0, "test"),
                         -1: self._move("calp_bot", "caln_bot", 1, "test")}

        # ---- sampler ---------------------------------------------------------------------------
        self.held_vin = _array(params["held_vin"], "held_vin")
        held = _array(params["held_v"], "held_v", self.held_vin.shape)
        if self.held_vin.size < 7 or np.any(np.diff(self.held_vin) <= 0):
            raise ModelError("the held transfer needs at least 7 rising inputs")
        self.held_error = held - self.held_vin
        self.topcharge_x = _array(params["topcharge_x"], "topcharge_x")
        self.topcharge_v = _array(params["topcharge_v"], "topcharge_v", self.topcharge_x.shape)
        if self.topcharge_x.size < 7 or np.any(np.diff(self.topcharge_x) <= 0):
            raise ModelError("the top-plate charge needs at least 7 rising plate voltages")
        self.ron_vin = _array(params["ron_vin"], "ron_vin")
        self.ron = _array(params["ron_ohm"], "ron_ohm", self.ron_vin.shape)
        if np.any(self.ron <= 0):
            raise ModelError("an on-resistance is not positive")
        # T_0: each ramp's lag through the held core less what the plates' Ron lag explains
        lag_x = _array(params["lag_x"], "lag_x")
        lag_s = _array(params["lag_s"], "lag_s", lag_x.shape)
        if lag_x.size < 3:
            raise ModelError("the tracking lag needs at least 3 ramps")
        vcm = self.vcm
        self.lag_0 = float(np.mean(lag_s - ((self.ron_of(vcm + lag_x / 2) + SOURCE_OHM) * self.ctp["normal"]
                                            + (self.ron_of(vcm - lag_x / 2) + SOURCE_OHM) * self.ctn["normal"]) / 2))
        self.leak_grid = _array(params["leak_grid_v"], "leak_grid_v")
        self.leak = _array(params["leak_a"], "leak_a", (self.leak_grid.size, self.leak_grid.size))

        # ---- comparator ------------------------------------------------------------------------
        self.offset = -_scalar(params, "offset_v")    # the threshold, moved to the input's side
        self.sigma_cmp = _scalar(params, "noise_v")
        if not self.sigma_cmp >= 0:
            raise ModelError("comparator noise is negative")

        # ---- settling and coupling -------------------------------------------------------------
        ks = _array(params["plate_k"], "plate_k")
        tau = _array(params["plate_tau"], "plate_tau", ks.shape)
        left = _array(params["plate_left"], "plate_left", ks.shape)
        if np.any(tau <= 0) or np.any(left < 0) or np.any(left >= 1):
            raise ModelError("plate settling figures out of range")
        order = np.argsort(np.log2(ks))
        pair_k = np.log2(2.0 ** np.arange(PAIRS))
        self.tau = np.interp(pair_k, np.log2(ks)[order], tau[order])
        self.left = np.exp(np.interp(pair_k, np.log2(ks)[order], np.log(np.maximum(left, 1e-30))[order]))
        self.coupling_t = _array(params["coupling_t"], "coupling_t")
        self.coupling_h = _array(params["coupling_v_per_v"], "coupling_v_per_v", self.coupling_t.shape)

    # ---- array -----------------------------------------------------------------------------------

    @staticmethod
    def _couplings(array):
        table = {}
        nets = [f"b{side}{m}" for side in "pn" for m in range(PAIRS)] + ["dump", "dumn", "calp_bot", "caln_bot"]
        for net in nets:
            if net not in array:
                raise ModelError(f"array coupling of {net} missing")
            table[net] = {}
            for top in ("topp", "topn", "calp_top", "caln_top"):
                if top not in array[net]:
                    raise ModelError(f"array coupling of {net} to {top} missing")
                table[net][top] = float(_array(array[net][top], f"{net} {top}"))
        return table

    def _move(self, net_p, net_n, decision, mode):
        """Differential top-plate move of a plate pair leaving VCM: decision 1 puts the P plate on
        VSS and the N plate on VREF, decision 0 the reverse. In normal mode Ccal's top plates are
        held apart, so their couplings do not reach the top plates. Both top plates float, and each
        takes a share of the other's move through the coupling between them."""
        down, up = -self.vcm, self.vref - self.vcm
        move_p, move_n = (down, up) if decision else (up, down)

        def onto(net, top):
            c = self.coupling[net][top]
            if mode == "normal":
                c -= self.coupling[net]["calp_top" if top == "topp" else "caln_top"]
            return c

        charge = np.array([onto(net_p, "topp") * move_p + onto(net_n, "topp") * move_n,
                           onto(net_p, "topn") * move_p + onto(net_n, "topn") * move_n])
        topp, topn = np.linalg.solve(self.plates[mode], charge)
        return topp - topn

    # ---- terms -----------------------------------------------------------------------------------

    def held(self, vin, mode="normal"):
        """H(vin) + S(vin): the static held differential with the top plates' nonlinear charge, each
        table's error extended flat past its ends."""
        error = np.interp(vin, self.held_vin, self.held_error) + np.interp(vin, self.topcharge_x, self.topcharge_v)
        if mode == "test":
            error = error * self.ctp["normal"] / self.ctp["test"]
        return vin + error

    def ron_of(self, v):
        return np.interp(v, self.ron_vin, self.ron)

    def tracking(self, vinp, vinn, slope_p, slope_n, mode="normal"):
        """-((Ron + Rs)*C + T_0)*dv/dt of each side, differential; T_0 grows with the plate in test mode."""
        lag_0 = self.lag_0 * self.ctp[mode] / self.ctp["normal"]
        return -(((self.ron_of(vinp) + SOURCE_OHM) * self.ctp[mode] + lag_0) * slope_p
                 - ((self.ron_of(vinn) + SOURCE_OHM) * self.ctn[mode] + lag_0) * slope_n)

    def leak_of(self, vin, vtop):
        """Hold leakage into a top plate (A), bilinear on the 0..1.2 V grid."""
        grid = self.leak_grid
        x = np.clip(vin, grid[0], grid[-1])
        y = np.clip(vtop, grid[0], grid[-1])
        i = np.clip(np.searchsorted(grid, x) - 1, 0, grid.size - 2)
        j = np.clip(np.searchsorted(grid, y) - 1, 0, grid.size - 2)
        fx = (x - grid[i]) / (grid[i + 1] - grid[i])
        fy = (y - grid[j]) / (grid[j + 1] - grid[j])
        table = self.leak
        return ((1 - fx) * (1 - fy) * table[i, j] + fx * (1 - fy) * table[i + 1, j]
                + (1 - fx) * fy * table[i, j + 1] + fx * fy * table[i + 1, j + 1])

    def coupling_at(self, delay):
        """VDRV step response of the held differential (V/V), zero before the step."""
        return np.where(delay < 0, 0.0, np.interp(delay, self.coupling_t, self.coupling_h))

    def ripple_at(self, t, phase):
        """Differential move that the ripple square puts on the top plates at times t."""
        if not self.ripple:
            return np.zeros_like(t)
        settled = self.coupling_h[-1]
        half = RIPPLE_PERIOD / 2
        # the last three edges and the square's level; older edges have settled
        last = np.floor((t - phase) / half)
        total = settled * RIPPLE_PP / 2 * np.where(last % 2 == 0, 1.0, -1.0)
        for back in range(3):
            edge = last - back
            delay = t - (phase + edge * half) - RIPPLE_EDGE / 2
            sign = np.where(edge % 2 == 0, 1.0, -1.0)
            total = total + sign * RIPPLE_PP * (self.coupling_at(delay) - settled)
        return total

    # ---- conversion ------------------------------------------------------------------------------

    def sampling_sigma(self, mode="normal"):
        """kT/C noise of the held differential (V rms)."""
        return math.sqrt(BOLTZMANN * self.kelvin * (1 / self.ctp[mode] + 1 / self.ctn[mode]))

    def convert(self, vinp, vinn, slope_p=None, slope_n=None, source=None, t0=None, mode="normal",
                cal=0, slot=0, rng=None, phase=0.0, sampled=None):
        """Codes of samples (arrays of each side's input at the sampling instant). source(t) gives
        (vinp, vinn) during the conversion for the hold leakage; by default the input is held. cal
        is 0, +1 or -1 (test mode's Ccal step), slot the test slot (0..2) that sets the time since
        sampling. rng draws the noise when the converter has noise; `sampled`, if given, is the
        kT/C draw of each sample (test mode converts one sample three times)."""
        vinp, vinn = np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float)
        count = vinp.size
        slope_p = np.zeros(count) if slope_p is None else np.asarray(slope_p, dtype=float)
        slope_n = np.zeros(count) if slope_n is None else np.asarray(slope_n, dtype=float)
        t0 = np.zeros(count) if t0 is None else np.asarray(t0, dtype=float)
        if self.noise and rng is None:
            raise ModelError("a converter with noise needs a seeded generator")
        ctp, ctn = self.ctp[mode], self.ctn[mode]

        # sampling
        v_s = self.held(vinp - vinn, mode) + self.tracking(vinp, vinn, slope_p, slope_n, mode)
        if self.noise:
            v_s = v_s + (rng.normal(0.0, self.sampling_sigma(mode), count) if sampled is None else sampled)
        if cal:
            v_s = v_s + self.cal_step[cal]

        # comparisons
        steps = self.step[mode]
        moved = np.zeros((PAIRS, count))      # step of each pair so far (0 until it moves)
        moved_at = np.zeros(PAIRS)            # the strobe after whose decision it moved
        droop = np.zeros(count)
        decisions = np.zeros((BITS, count), dtype=int)
        v_res = v_s.copy()
        t_last = 0.0
        for k in range(BITS):
            t_k = slot * TFRAME + (0.5 + k) * TCLK

            # hold leakage since the last strobe, at the plates' voltage then
            t_mid = t0 + (t_last + t_k) / 2
            if source is None:
                in_p, in_n = vinp, vinn
            else:
                in_p, in_n = source(t_mid)
            droop = droop + (self.leak_of(in_p, self.vcm + v_res / 2) / ctp
                             - self.leak_of(in_n, self.vcm - v_res / 2) / ctn) * (t_k - t_last)
            t_last = t_k

            # residue: unsettled share of each step that has moved
            unsettled = np.zeros(count)
            for m in range(PAIRS):
                if k > moved_at[m] and np.any(moved[m]):
                    wait = (k - moved_at[m] - 1) * TCLK
                    unsettled = unsettled + moved[m] * self.left[m] * math.exp(-wait / self.tau[m])
            v_res = v_s + moved.sum(axis=0) - unsettled + droop + self.offset
            v_res = v_res + self.ripple_at(t0 + t_k, phase)
            if self.noise:
                v_res = v_res + rng.normal(0.0, self.sigma_cmp, count)
            decisions[k] = v_res > 0

            # pair 8 - k moves after decision k (d0 moves nothing)
            if k < BITS - 1:
                m = PAIRS - 1 - k
                moved[m] = np.where(decisions[k] == 1, steps[1][m], steps[0][m])
                moved_at[m] = k
        weights = 2 ** np.arange(BITS - 1, -1, -1)
        return (weights[:, None] * decisions).sum(axis=0)

    # ---- records ---------------------------------------------------------------------------------

    def tone(self, cycles, samples, level_dbfs=-1.0, rng=None, phase=0.0):
        """Codes of a coherent tone of `cycles` periods in `samples` frames at level_dbfs."""
        amplitude = 1.2 * 10 ** (level_dbfs / 20)          # differential peak
        omega = 2 * math.pi * cycles / (samples * TFRAME)
        t0 = np.arange(samples) * TFRAME

        def source(t):
            v = amplitude / 2 * np.sin(omega * t)
            return self.vcm + v, self.vcm - v

        vinp, vinn = source(t0)
        slope = amplitude / 2 * omega * np.cos(omega * t0)
        return self.convert(vinp, vinn, slope, -slope, source=source, t0=t0, rng=rng, phase=phase)

    def dc_codes(self, vin, rng=None):
        """Codes of held differential inputs, common mode at VCM."""
        vin = np.asarray(vin, dtype=float)
        return self.convert(self.vcm + vin / 2, self.vcm - vin / 2, rng=rng)

    def test_frame(self, vin, rng=None):
        """D0, D+ and D- of test frames at differential inputs vin: one sample, three conversions."""
        vin = np.asarray(vin, dtype=float)
        vinp, vinn = self.vcm + vin / 2, self.vcm - vin / 2
        sampled = rng.normal(0.0, self.sampling_sigma("test"), vin.size) if self.noise else None
        return [self.convert(vinp, vinn, mode="test", cal=cal, slot=slot, rng=rng, sampled=sampled)
                for slot, cal in ((0, 0), (1, +1), (2, -1))]

    def transition_levels(self, iterations=40, span=1.4):
        """Input (V, differential) at which each code c = 1..1023 begins, noise and ripple off."""
        quiet = Converter(self.params, noise=False, ripple=False)
        targets = np.arange(1, 2**BITS)
        low = np.full(targets.size, -span)
        high = np.full(targets.size, span)
        for _ in range(iterations):
            middle = (low + high) / 2
            reached = quiet.dc_codes(middle) >= targets
            high = np.where(reached, middle, high)
            low = np.where(reached, low, middle)
        return (low + high) / 2
